dahlix_mirror dc transfer at 17 input levels
************************************************************************
* mirror_dc.sp  held current against input, switch closed
************************************************************************
.option num_threads=1

* ---------------------------------------------------------------------
* Supplies, bias lines and logic
* ---------------------------------------------------------------------
vavdd  avdd  0     {vdd}
iped   ib_ped 0    1u
imcas  0     ib_mcas 1u
vtrack trk   0     {vdd}
rtrack trk   track 1k
vpd    pdin  0     0
rpd    pdin  pd    1k

* ---------------------------------------------------------------------
* Input source
* ---------------------------------------------------------------------
iinput 0 iin 0
rsrc   iin 0 100meg
csrc   iin 0 2p

* ---------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------
xdut   avdd 0 iin gd gh isum pd ib_ped ib_mcas dahlix_mirror
xtrack avdd 0 gd gh track dahlix_track_switch

* ---------------------------------------------------------------------
* isum held at balance
* ---------------------------------------------------------------------
* A replica of the comparator's diode at 1 uA sets the voltage that isum
* has at balance, and an ideal follower holds isum there, so the held
* current is read where the decisions take it.
* vshift lowers isum below balance for the headroom sweep.
xref   vref  vref  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref   vref  0     1u
vshift shift 0     0
eisum  isum  0     vref shift 1

.control
set num_threads=1
save i(eisum) v(vref) v(isum) v(gd) v(xtrack.gate) @m.xtrack.xsw.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xpiu.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpou.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmi1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmi2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmi3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmi4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmh2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmh3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmh4.msky130_fd_pr__nfet_01v8[id]
dc iinput 0 16u 1u

let lsb   = 62.5e-9
let input = vector(17) * 1e-6
let held  = -i(eisum)

* ---------------------------------------------------------------------
* Transfer
* ---------------------------------------------------------------------
* offset and gain error from the end points, as the endpoints bench
* reads them
let off  = held[0] / lsb
let gerr = (held[16] - held[0] - 16e-6) / lsb
echo "offset_lsb = $&off"
echo "gain_error_lsb = $&gerr"

* least-squares line through the 17 levels
let xmean = mean(input)
let ymean = mean(held)
let slope = mean((input - xmean) * (held - ymean)) / mean((input - xmean) * (input - xmean))
let icept = ymean - slope * xmean
let resid = held - (icept + slope * input)
let inl   = vecmax(abs(resid)) / lsb
echo "gain = $&slope"
echo "max_inl_lsb = $&inl"

* ---------------------------------------------------------------------
* Input pair and pedestal pair
* ---------------------------------------------------------------------
let side_in   = @m.xdut.xmi1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmi2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmi3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmi4.msky130_fd_pr__nfet_01v8[id]
let side_held = @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmh2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmh3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmh4.msky130_fd_pr__nfet_01v8[id]
let sin_mean  = mean(side_in)
let shd_mean  = mean(side_held)
let ratio     = mean((side_in - sin_mean) * (side_held - shd_mean)) / mean((side_in - sin_mean) * (side_in - sin_mean))
let ratio_pct = 100 * (ratio - 1)
let pair_off  = (side_held[0] - side_in[0]) / lsb
echo "mirror_ratio_error_pct = $&ratio_pct"
echo "mirror_offset_at_ip_lsb = $&pair_off"

let ped_in   = @m.xdut.xpiu.msky130_fd_pr__pfet_01v8[id]
let ped_out  = @m.xdut.xpou.msky130_fd_pr__pfet_01v8[id]
let ped_in0  = ped_in[0] * 1e6
let ped_out0 = ped_out[0] * 1e6
let ped_diff = (ped_in[0] - ped_out[0]) / lsb
let ped_span = (vecmax(ped_in) - vecmin(ped_in)) / lsb
echo "pedestal_in_ua = $&ped_in0"
echo "pedestal_out_ua = $&ped_out0"
echo "pedestal_pair_lsb = $&ped_diff"
echo "pedestal_span_lsb = $&ped_span"

* ---------------------------------------------------------------------
* Held stack headroom
* ---------------------------------------------------------------------
* isum is lowered from balance at full scale. The stack's own output
* conductance gives a slope over the first 50 mV, and the headroom is the
* lowest isum at which the held current is still within 0.25 LSB of that
* line, so the held device and its cascode are both saturated there.
alter iinput dc = 16u
dc vshift 0 1.2 5m
let held  = -i(eisum)
let level = v(isum)
let slope = (held[10] - held[0]) / (level[10] - level[0])
let index = 0
while index < length(held) - 1
  if abs(held[index + 1] - held[0] - slope * (level[index + 1] - level[0])) > 0.25 * 62.5e-9
    break
  end
  let index = index + 1
end
let floor_v   = level[index]
let balance_v = level[0]
let margin_v  = level[0] - level[index]
let slope_lsb = 0.1 * slope / 62.5e-9
echo "held_stack_min_isum_v = $&floor_v"
echo "isum_balance_v = $&balance_v"
echo "held_stack_margin_v = $&margin_v"
echo "held_slope_lsb_per_100mv = $&slope_lsb"

* ---------------------------------------------------------------------
* Track switch overdrive
* ---------------------------------------------------------------------
alter iinput dc = 16u
alter vshift dc = 0
op
let overdrive = v(xtrack.gate) - v(gd) - @m.xtrack.xsw.msky130_fd_pr__nfet_01v8[vth]
echo "switch_overdrive_fs_v = $&overdrive"
alter iinput dc = 32u
op
let overdrive = v(xtrack.gate) - v(gd) - @m.xtrack.xsw.msky130_fd_pr__nfet_01v8[vth]
echo "switch_overdrive_32ua_v = $&overdrive"
.endc
.end
