* Dahlix held output against isum's swing through a full-scale frame

* Two mirrors track 16 uA until the switch opens at 200 ns. In the swing
* mirror isum follows the comparator's diode through the frame: at balance
* while tracking, because the ladder then sources full scale, then at the
* levels of the MSB, b6, b5 and b4 trials (9, 5, 3 and 2 uA in the diode),
* each set 5 ns after its rising edge, and back at balance. In the still
* mirror isum stays at balance. The difference of held currents at the end
* of each trial is the coupling.

vavdd  avdd  0 {vdd}
vpd    pd    0 0
vtrack trk   0 PWL(0 {vdd} 200n {vdd} 200.5n 0)
rtrack trk   track 1k

* ---------------------------------------------------------------------------
* isum levels from replicas of the comparator's diode
* ---------------------------------------------------------------------------
vrep   avdd_rep 0 {vdd}
xd1    v1    v1    avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
i1     v1    0     1u
xd9    v9    v9    avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
i9     v9    0     9u
xd5    v5    v5    avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
i5     v5    0     5u
xd3    v3    v3    avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
i3     v3    0     3u
xd2    v2    v2    avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
i2     v2    0     2u

* one weight for each trial, 1 V while it stands
vw9    w9    0 PWL(0 0 205n 0 206n 1 255n 1 256n 0)
vw5    w5    0 PWL(0 0 255n 0 256n 1 305n 1 306n 0)
vw3    w3    0 PWL(0 0 305n 0 306n 1 355n 1 356n 0)
vw2    w2    0 PWL(0 0 355n 0 356n 1 405n 1 406n 0)
bswing swing 0 V = v(v1) + v(w9)*(v(v9)-v(v1)) + v(w5)*(v(v5)-v(v1))
+                 + v(w3)*(v(v3)-v(v1)) + v(w2)*(v(v2)-v(v1))

* ---------------------------------------------------------------------------
* Two mirrors, isum swinging or still
* ---------------------------------------------------------------------------
.subckt held_case avdd track isum_level held_ua iin gd gh isum ib_ped ib_mcas
iped   ib_ped 0 1u
imcas  0 ib_mcas 1u
iinput 0 iin 16u
rsrc   iin 0 100meg
csrc   iin 0 2p
xtrack avdd 0 gd gh track dahlix_track_switch
ehold  hold 0 isum_level 0 1
vmeas  isum hold 0
bheld  held_ua 0 V=-1e6*i(vmeas)
.ends

xcs  avdd track swing sw_ua sw_iin sw_gd sw_gh sw_isum sw_ped sw_mcas held_case
xms  avdd 0 sw_iin sw_gd sw_gh sw_isum pd sw_ped sw_mcas dahlix_mirror
xct  avdd track v1    st_ua st_iin st_gd st_gh st_isum st_ped st_mcas held_case
xmt  avdd 0 st_iin st_gd st_gh st_isum pd st_ped st_mcas dahlix_mirror

.option num_threads=1
.control
set num_threads=1
save v(sw_ua) v(st_ua) v(swing) v(v1) v(v9)
+ @m.xms.xmh1.msky130_fd_pr__nfet_01v8[vds] @m.xms.xmh1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xms.xch.msky130_fd_pr__nfet_01v8[vds] @m.xms.xch.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.5n 600n

let held_margin = @m.xms.xmh1.msky130_fd_pr__nfet_01v8[vds] - @m.xms.xmh1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = @m.xms.xch.msky130_fd_pr__nfet_01v8[vds] - @m.xms.xch.msky130_fd_pr__nfet_01v8[vdsat]
meas tran msb_swing  find v(sw_ua) at=254n
meas tran msb_still  find v(st_ua) at=254n
meas tran b6_swing   find v(sw_ua) at=304n
meas tran b6_still   find v(st_ua) at=304n
meas tran end_swing  find v(sw_ua) at=590n
meas tran end_still  find v(st_ua) at=590n
meas tran isum_balance find v(v1) at=100n
meas tran isum_msb   find v(v9) at=100n
meas tran held_sat   min held_margin from=150n to=600n
meas tran cascode_sat min cascode_margin from=150n to=600n

* held currents are in uA, so one LSB is 0.0625
let coupling_msb_lsb = (msb_swing - msb_still) / 0.0625
let coupling_b6_lsb  = (b6_swing - b6_still) / 0.0625
let coupling_end_lsb = (end_swing - end_still) / 0.0625
let msb_drop_v       = isum_balance - isum_msb
let held_sat_mv      = held_sat * 1000
let cascode_sat_mv   = cascode_sat * 1000
echo "isum_balance_v = $&isum_balance"
echo "msb_drop_v = $&msb_drop_v"
echo "coupling_msb_lsb = $&coupling_msb_lsb"
echo "coupling_b6_lsb = $&coupling_b6_lsb"
echo "coupling_end_lsb = $&coupling_end_lsb"
echo "held_sat_margin_mv = $&held_sat_mv"
echo "cascode_sat_margin_mv = $&cascode_sat_mv"
.endc
.end
