dahlix_ladder weights, full scale and MSB kick
************************************************************************
* ladder_dc.sp  ladder weights, full scale and MSB kick
************************************************************************
* Gear integration, because trapezoidal ringing between the held isum and the
* steering switches reads as microamps in i(vsum)
.option num_threads=1 method=gear

* ---------------------------------------------------------------------
* Supplies and bias lines
* ---------------------------------------------------------------------
vdd   avdd 0 {vdd}
ilcas ib_lcas 0 dc 1u pulse(1u 1u 100n 0.5n 0.5n 10u 1)
imast vgp 0 dc 4u pulse(4u 4u 100n 0.5n 0.5n 10u 1)

* isum held at the comparator's balance voltage, a PMOS diode at 1 uA on its
* own supply so that avdd carries the ladder alone
vbal  bal_supply 0 {vdd}
xbal  balance balance bal_supply bal_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibal  balance 0 1u
ehold hold 0 balance 0 1
vsum  isum hold 0

* ---------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------
* Each logic input follows a 0 or 1 control source, scaled to the supply.
vcpd   cpd   0 dc 0 pulse(0 0 100n 0.5n 0.5n 10u 1)
epd    spd   0 cpd 0 {vdd}
rpd    spd   pd 1k
vcboost cboost 0 0
eboost  sboost 0 cboost 0 {vdd}
rboost  sboost boost 1k
vc7 c7 0 dc 0 pulse(0 1 100n 0.5n 0.5n 200n 1)
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
eb7 s7 0 c7 0 {vdd}
eb6 s6 0 c6 0 {vdd}
eb5 s5 0 c5 0 {vdd}
eb4 s4 0 c4 0 {vdd}
eb3 s3 0 c3 0 {vdd}
eb2 s2 0 c2 0 {vdd}
eb1 s1 0 c1 0 {vdd}
eb0 s0 0 c0 0 {vdd}
rb7 s7 b7 1k
rb6 s6 b6 1k
rb5 s5 b5 1k
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k

xdut avdd 0 isum vgp ib_lcas pd boost b7 b6 b5 b4 b3 b2 b1 b0 dahlix_ladder

.control
set num_threads=1

* ---------------------------------------------------------------------
* Idle and full scale
* ---------------------------------------------------------------------
* Each op makes a new plot, so results are carried in variables.
op
let value = i(vsum)
set idle = "$&value"
let value = v(vgp)
set vgp_off = "$&value"
foreach bit 0 1 2 3 4 5 6 7
  alter vc$bit dc = 1
end
op
let full_scale_ua = (i(vsum) - $idle) * 1e6
let idle_lsb = $idle / 62.5e-9
let isum_v = v(isum)
let vgp_v = v(vgp)
let vgp_shift_mv = (v(vgp) - $vgp_off) * 1e3
echo "full_scale_ua = $&full_scale_ua"
echo "idle_lsb = $&idle_lsb"
echo "isum_v = $&isum_v"
echo "vgp_v = $&vgp_v"
echo "vgp_shift_mv = $&vgp_shift_mv"
let vcas_v = v(ib_lcas)
let unit_vsd_v = v(avdd) - v(xdut.drain7)
let cascode_vsd_v = v(xdut.drain7) - v(xdut.steer7)
echo "vcas_v = $&vcas_v"
echo "unit_vsd_v = $&unit_vsd_v"
echo "cascode_vsd_v = $&cascode_vsd_v"
let value = (i(vsum) - $idle) / 255
set ladder_lsb = "$&value"
foreach bit 0 1 2 3 4 5 6 7
  alter vc$bit dc = 0
end

* ---------------------------------------------------------------------
* Weights, each bit alone
* ---------------------------------------------------------------------
* The error is taken against the ladder's own LSB, full scale over 255.
set worst = 0
set ideal = 1
foreach bit 0 1 2 3 4 5 6 7
  alter vc$bit dc = 1
  op
  let weight = (i(vsum) - $idle) / 62.5e-9
  echo "weight$bit = $&weight"
  let error = abs((i(vsum) - $idle) / $ladder_lsb - $ideal)
  if error > $worst
    set worst = "$&error"
  end
  let value = 2 * $ideal
  set ideal = "$&value"
  alter vc$bit dc = 0
end
echo "weight_error_lsb = $worst"

* ---------------------------------------------------------------------
* Gate-line gain
* ---------------------------------------------------------------------
* A 1 % step of the master current gives the gate-line voltage per
* fractional change of every unit's current.
foreach bit 0 1 2 3 4 5 6
  alter vc$bit dc = 1
end
op
let value = v(vgp)
set vgp_on = "$&value"
alter imast dc = 4.04e-6
op
let value = (v(vgp) - $vgp_on) / 0.01
set vgp_per_fraction = "$&value"
alter imast dc = 4e-6

* ---------------------------------------------------------------------
* Boost
* ---------------------------------------------------------------------
* With boost high and three times the master current, vgp must end where it
* was, so the step when boost falls is given as full-scale error in LSB.
alter vcboost dc = 1
alter imast dc = 12e-6
op
let boost_step_lsb = 255 * (v(vgp) - $vgp_on) / $vgp_per_fraction
echo "boost_step_lsb = $&boost_step_lsb"
alter vcboost dc = 0
alter imast dc = 4e-6

* ---------------------------------------------------------------------
* MSB kick
* ---------------------------------------------------------------------
* b7 switches on at 100 ns and off at 300 ns with b6 to b0 on. The kick is
* the largest gate-line excursion, as a change of the 127 LSB left on.
save vgp i(vsum)
tran 0.1n 500n 0 0.5n
meas tran vgp_start find v(vgp) at=99n
let excursion = abs(v(vgp) - vgp_start)
meas tran excursion_max max excursion from=99n to=500n
let kick_lsb = 127 * excursion_max / abs($vgp_per_fraction)
echo "kick_lsb = $&kick_lsb"
meas tran isum_on_25 find i(vsum) at=125n
meas tran isum_on_end find i(vsum) at=299n
meas tran isum_off_25 find i(vsum) at=325n
meas tran isum_off_end find i(vsum) at=499n
let settle_on_lsb = abs(isum_on_25 - isum_on_end) / 62.5e-9
let settle_off_lsb = abs(isum_off_25 - isum_off_end) / 62.5e-9
echo "settle_on_lsb = $&settle_on_lsb"
echo "settle_off_lsb = $&settle_off_lsb"

* ---------------------------------------------------------------------
* Power-down current
* ---------------------------------------------------------------------
* pd rises at 100 ns with the bits low, and both bias lines are cut with it
* as the bias block cuts them. avdd is averaged over the fifth microsecond.
foreach bit 0 1 2 3 4 5 6 7
  alter vc$bit dc = 0
end
alter vc7 pulse = [ 0 0 100n 0.5n 0.5n 200n 1 ]
alter vcpd pulse = [ 0 1 100n 0.5n 0.5n 10u 1 ]
alter imast pulse = [ 4u 0 100n 5n 5n 10u 1 ]
alter ilcas pulse = [ 1u 0 100n 5n 5n 10u 1 ]
save i(vdd)
tran 2n 5u 0 10n
meas tran idd_pd avg i(vdd) from=4u to=5u
let pd_avdd_na = -idd_pd * 1e9
echo "pd_avdd_na = $&pd_avdd_na"
.endc
.end
