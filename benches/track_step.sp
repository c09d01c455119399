dahlix_mirror and dahlix_track_switch tracking steps
************************************************************************
* track_step.sp  injection, tracking residue and power-down recovery
************************************************************************
.option num_threads=1 method=gear

* ---------------------------------------------------------------------
* Supplies, bias lines and logic
* ---------------------------------------------------------------------
vavdd  avdd  0     {vdd}
iped   ib_ped 0    1u
imcas  0     ib_mcas 1u
* pd is high from 13 us to 14 us, with 12 uA at the input
vpd    pdin  0     pwl(0 0 13000n 0 13001n {vdd} 14000n {vdd} 14001n 0)
rpd    pdin  pd    1k

* track is high for the first 100 ns of every 500 ns frame. As in the
* controller, the switch stays closed from pd's rise until the frame 1 us
* after its release.
vclk   tick  0     pulse(0 {vdd} 100n 0.5n 0.5n 399.5n 500n)
vhold  hold  0     pwl(0 0 12999n 0 13000n {vdd} 14999n {vdd} 15000n 0)
bclk   clk   0     v = min(v(tick), {vdd} - v(hold))
xckp   track clk   avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn   track clk   0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------
* Input source
* ---------------------------------------------------------------------
* Levels by frame: 0 0 8u 8u 16u 16u 0 0 0.5u 0.5u 1.5u 1.5u 0.5u 0.5u
* 0 0 32u 32u 0 0 15.5u 15.5u 16u 16u 12u..., each set 10 ns after the
* previous sampling edge.
iinput 0 iin pwl(0 0 610n 0 611n 8u 1610n 8u 1611n 16u 2610n 16u 2611n 0
+ 3610n 0 3611n 0.5u 4610n 0.5u 4611n 1.5u 5610n 1.5u 5611n 0.5u
+ 6610n 0.5u 6611n 0 7610n 0 7611n 32u 8610n 32u 8611n 0
+ 9610n 0 9611n 15.5u 10610n 15.5u 10611n 16u 11610n 16u 11611n 12u)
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
xref   vref  vref  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref   vref  0     1u
eisum  isum  0     vref 0 1

.control
set num_threads=1
save i(eisum) v(iin) v(gd) v(gh) v(xtrack.gate) @m.xtrack.xsw.msky130_fd_pr__nfet_01v8[vth]
tran 1n 16u 0 0.5n

* uniform 1 ns grid, so a sample at t ns is element t
let held = -i(eisum)
let track = v(gd)
let sample = v(gh)
let input = v(iin)
let drive = v(xtrack.gate) - v(gd) - @m.xtrack.xsw.msky130_fd_pr__nfet_01v8[vth]
linearize held track sample drive input
let lsb = 62.5e-9

* power-down and release at 12 uA: iin's move in power-down, and the
* first held sample after the release (frame 30, 1.1 us later) against
* the next one
let pd_shift = 1000 * (input[13950] - input[12950])
let wake_error = (held[15450] - held[15950]) / lsb

* tracked value just before each opening and held value late in the
* frame, by frame number
let t1  = held[598]
let s1  = held[950]
let t3  = held[1598]
let s3  = held[1950]
let s4  = held[2450]
let t5  = held[2598]
let s5  = held[2950]
let s6  = held[3450]
let s7  = held[3950]
let s10 = held[5450]
let s11 = held[5950]
let s12 = held[6450]
let s13 = held[6950]
let s16 = held[8450]
let s17 = held[8950]
let s18 = held[9450]
let s19 = held[9950]

* switch overdrive while tracking full scale
let overdrive = 1000 * drive[2598]

* Tracking time constants at zero and at full scale. gh starts at the
* previous sample when the switch closes, 8 LSB away, and rings slightly,
* so tau is the time its error takes to fall to 1/e, with the next frame's
* tracked value as the final one.
let final = sample[7598]
let start = sample[7000] - final
let index = 7000
while abs(sample[index] - final) > abs(start) / exp(1)
  let index = index + 1
  if index > 7099
    break
  end
end
let tau = index - 7000
let final = sample[11598]
let start = sample[11000] - final
let index = 11000
while abs(sample[index] - final) > abs(start) / exp(1)
  let index = index + 1
  if index > 11099
    break
  end
end
let tau_fs = index - 11000

let error_0  = (s1 - t1) / lsb
let error_8  = (s3 - t3) / lsb
let error_16 = (s5 - t5) / lsb
let gain_pct = 100 * (error_16 - error_0) / 256
let rise_16  = (s10 - s11) / lsb
let fall_16  = (s12 - s13) / lsb
let worst_16 = abs(rise_16)
if abs(fall_16) > worst_16
  let worst_16 = abs(fall_16)
end
let rise_fs  = (s4 - s5) / lsb
let rise_32  = (s16 - s17) / lsb
let fall_fs  = (s6 - s7) / lsb
let fall_32  = (s18 - s19) / lsb
echo "error_lsb_at_0 = $&error_0"
echo "error_lsb_at_8ua = $&error_8"
echo "error_lsb_at_16ua = $&error_16"
echo "injection_gain_pct = $&gain_pct"
echo "residue_16lsb_rise_lsb = $&rise_16"
echo "residue_16lsb_fall_lsb = $&fall_16"
echo "residue_16lsb_lsb = $&worst_16"
echo "residue_8to16ua_rise_lsb = $&rise_fs"
echo "residue_32ua_rise_lsb = $&rise_32"
echo "residue_fs_fall_lsb = $&fall_fs"
echo "residue_32ua_fall_lsb = $&fall_32"
echo "overdrive_fs_mv = $&overdrive"
echo "pd_iin_shift_mv = $&pd_shift"
echo "wake_error_lsb = $&wake_error"
echo "tau_zero_ns = $&tau"
echo "tau_fs_ns = $&tau_fs"
.endc
.end
