dahlix core noise at isum during the trials, for the converter model
************************************************************************
* model_trial_noise.sp  noise at isum while a trial is weighed
************************************************************************
* The blocks are wired as in dahlix_core, with its wire loads on the
* nodes that carry noise, and gh is reachable from the deck so that it
* can be held at its tracked value.
.option num_threads=1 reltol=1e-4
* KLU gives wrong results in .noise, so the sparse solver is set here.
.options sparse

* ---------------------------------------------------------------------
* Supply, reference and logic
* ---------------------------------------------------------------------
* The clock is held high: the latch is in reset, the reset pulse is
* over and isum is free, as while a trial settles before the release.
* The track switch is open, as through the trials.
vavdd  avdd  0     {vdd}
iref   0     iref  1u
rref   iref  0     100meg
cref   iref  0     1p
vpd    pd    0     0
vboost boost 0     0
vclk   clk   0     {vdd}
vtrack track 0     0

* ---------------------------------------------------------------------
* Ladder code
* ---------------------------------------------------------------------
* Each bit follows a 0 or 1 control source, scaled to the supply.
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
eb7 b7 0 c7 0 {vdd}
eb6 b6 0 c6 0 {vdd}
eb5 b5 0 c5 0 {vdd}
eb4 b4 0 c4 0 {vdd}
eb3 b3 0 c3 0 {vdd}
eb2 b2 0 c2 0 {vdd}
eb1 b1 0 c1 0 {vdd}
eb0 b0 0 c0 0 {vdd}

* ---------------------------------------------------------------------
* Held gate and input
* ---------------------------------------------------------------------
* The track switch is open and vhold holds gh at its tracked value at
* each level, which model_trial_gates.spice gives from the input deck of
* the same run. gh then stands still, as on the held capacitor, and the
* held-sample noise (which the input deck counts) stays out of this run.
* The input side reaches isum only through gh, so iin is pinned near its
* working voltage; its loop then needs no operating point search. The
* same file sets nodesets on the bias amplifier's loop from the bias deck:
* without them Newton finds the point only by gmin stepping (about 2000
* iterations, 10 s a point at tt).
.include model_trial_gates.spice
rhold  gh    hold  1m
vhold  hold  0     0
rpin   iin   pin   1m
vpin   pin   0     {0.85*vdd - 0.3}

* itest is the reference of the noise run and of the transresistance.
itest  0     isum  dc 0 ac 1

* ---------------------------------------------------------------------
* Blocks, as in dahlix_core
* ---------------------------------------------------------------------
xbias   avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias
xmirror avdd 0 iin gd gh isum pd ib_ped ib_mcas dahlix_mirror
xswitch avdd 0 gd gh track dahlix_track_switch
xladder avdd 0 isum vgp ib_lcas pd boost b7 b6 b5 b4 b3 b2 b1 b0 dahlix_ladder
xcmp    avdd 0 isum clk pd cmp ib_cmp dahlix_comparator
cw_isum isum 0 25f
cw_vgp  vgp  0 10f
cw_gh   gh   0 4f
cw_gd   gd   0 4f
cw_iin  iin  0 10f
cw_iref iref 0 10f
cw_ped  ib_ped  0 12f
cw_mcas ib_mcas 0 12f
cw_cmpb ib_cmp  0 12f
cw_lcas ib_lcas 0 12f
ccmp    cmp  0 8f

.control
set num_threads=1

* ---------------------------------------------------------------------
* Noise at the model's five levels, 4 uA apart
* ---------------------------------------------------------------------
* At each level the ladder holds the code that balances it (0, 64, 128,
* 192 and 255). The output noise of v(isum, ref) over the band is
* referred back to a current at isum by the low-frequency
* transresistance. Devices are silent in transient, so this is an
* estimate from .noise. Names end in the level's index.
set names = ( 0 1 2 3 4 )
set bit7 = ( 0 0 1 1 1 )
set bit6 = ( 0 1 0 1 1 )
set low = ( 0 0 0 0 1 )
foreach index 1 2 3 4 5
  let gate = gate_$names[$index]
  alter vhold dc = $&gate
  alter vc7 dc = $bit7[$index]
  alter vc6 dc = $bit6[$index]
  alter vc5 dc = $low[$index]
  alter vc4 dc = $low[$index]
  alter vc3 dc = $low[$index]
  alter vc2 dc = $low[$index]
  alter vc1 dc = $low[$index]
  alter vc0 dc = $low[$index]

  noise v(isum, xcmp.ref) itest dec 10 100 10g
  let total = onoise_total
  set total_v = "$&total"
  * the transresistance at 100 Hz, from the spectra of the same run
  setplot previous
  let transresistance = onoise_spectrum[0] / inoise_spectrum[0]
  let trial_noise = $total_v / transresistance
  echo "trial_noise_estimate_$names[$index] = $&trial_noise"
end
.endc
.end
