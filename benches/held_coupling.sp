* Dahlix held output against isum's swing, with and without its cascode

* Each mirror tracks 16 uA until the switch opens at 200 ns. In the swing
* pair isum sits where the comparator's diode holds it while tracking
* (I_b plus the input) and returns to balance 5 to 15 ns after the switch
* opens, as in a conversion. In the still pair isum stays at balance. The
* difference of held currents is the coupling. dahlix_mirror_bare is the
* same cell with the held cascode removed, written by make review.
.include $ROOT/build/review/dahlix_mirror_bare.spice

vavdd  avdd  0 {vdd}
vpd    pd    0 0
vtrack trk   0 PWL(0 {vdd} 200n {vdd} 200.5n 0)
rtrack trk   track 1k

* ---------------------------------------------------------------------------
* isum levels from replicas of the comparator's diode
* ---------------------------------------------------------------------------
vrep   avdd_rep 0 {vdd}
xbal   bal   bal   avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibal   bal   0     1u
xtrk   trkv  trkv  avdd_rep avdd_rep sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
itrk   trkv  0     17u
vweight weight 0 PWL(0 1 205n 1 215n 0)
bswing swing 0 V=v(weight)*v(trkv) + (1 - v(weight))*v(bal)

* ---------------------------------------------------------------------------
* Four mirrors: with and without the held cascode, isum swinging or still
* ---------------------------------------------------------------------------
.subckt held_case avdd pd track isum_level held_ua iin gd gh isum ib_ped ib_mcas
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

xcs  avdd pd track swing cas_swing_ua  cs_iin cs_gd cs_gh cs_isum cs_ped cs_mcas held_case
xms  avdd 0 cs_iin cs_gd cs_gh cs_isum pd cs_ped cs_mcas dahlix_mirror
xct  avdd pd track bal   cas_still_ua  ct_iin ct_gd ct_gh ct_isum ct_ped ct_mcas held_case
xmt  avdd 0 ct_iin ct_gd ct_gh ct_isum pd ct_ped ct_mcas dahlix_mirror
xbs  avdd pd track swing bare_swing_ua bs_iin bs_gd bs_gh bs_isum bs_ped bs_mcas held_case
xns  avdd 0 bs_iin bs_gd bs_gh bs_isum pd bs_ped bs_mcas dahlix_mirror_bare
xbt  avdd pd track bal   bare_still_ua bt_iin bt_gd bt_gh bt_isum bt_ped bt_mcas held_case
xnt  avdd 0 bt_iin bt_gd bt_gh bt_isum pd bt_ped bt_mcas dahlix_mirror_bare

.tran 0.5n 450n
.save v(cas_swing_ua) v(cas_still_ua) v(bare_swing_ua) v(bare_still_ua) v(trkv) v(bal)

.control
set num_threads=1
run
meas tran cas_swing find v(cas_swing_ua) at=440n
meas tran cas_still find v(cas_still_ua) at=440n
meas tran bare_swing find v(bare_swing_ua) at=440n
meas tran bare_still find v(bare_still_ua) at=440n
meas tran isum_tracking find v(trkv) at=100n
meas tran isum_balance find v(bal) at=100n
* Held currents are in uA, so one LSB is 0.0625.
let coupling_cascode_lsb = (cas_swing - cas_still) / 0.0625
let coupling_bare_lsb = (bare_swing - bare_still) / 0.0625
let swing_v = isum_balance - isum_tracking
echo "swing_v = $&swing_v"
echo "coupling_cascode_lsb = $&coupling_cascode_lsb"
echo "coupling_bare_lsb = $&coupling_bare_lsb"
.endc
.end
