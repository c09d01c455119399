dahlix_comparator bit-cycle bench
******************************************************************************
* comparator_cycle.sp  comparator bit cycles, offset ramp and power-down
******************************************************************************

* ----------------------------------------------------------------------------
* supplies, bias and clock
* ----------------------------------------------------------------------------
vavdd  avdd  0  {vdd}
vbias  vb    0  {vdd}
ibias  vb    ib_cmp  pwl(0 1u 6251n 1u 6251.5n 0)

vclk   clkp  0  pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
vhigh  clkin clkp dc 0
rclk   clkin clk  1k
vpd    pdin  0  pwl(0 0 6251n 0 6251.5n {vdd})
rpd    pdin  pd   1k

* ----------------------------------------------------------------------------
* isum load: 150 fF of the other blocks and held minus ladder
* ----------------------------------------------------------------------------
* vset gives held minus ladder in uA, stepped 1 ns after each rising edge.
* Cycles 0 to 3 track 4 uA, reject the MSB by 4 uA and put b6 half an LSB
* above its threshold. Cycle 4 rejects by 16 uA, cycles 10 and 11 by 6 uA and
* 2 uA before near-balance trials, and cycle 17 tracks 8 uA before an MSB near
* balance. Cycles 20 to 22 hold the MSB trial against an input of 128 LSB
* through tracking and then decide it 0.75 LSB from the threshold. Cycles 23
* to 32 are a full-scale frame and cycles 33 to 42 a zero-input frame, each
* with the MSB trial held through both tracking cycles. Cycles 43 to 82 try
* each side of the threshold, 0.5 LSB away, after one to three rejections by
* 8, 4 and 2 uA, after a rejection by 16 uA, and after one to three acceptances
* by 8, 4 and 2 uA. From cycle 83 a slow ramp crosses the threshold from 3 LSB
* below to 2 LSB above for the offset.
* The held output loses its current within about 0.1 V of avss, as its own
* output device does. The ladder's excess reaches isum through an NMOS switch
* like the MSB's, with its gate at avdd, so isum rises only as far as the
* ladder's own steering lets it.
cisum  isum  0  150f
vset   set   0  dc 0 pwl(
+ 0n 4              51n 4             51.5n 4           101n 4
+ 101.5n -4         151n -4           151.5n 0          201n 0
+ 201.5n -16        251n -16          251.5n -1         301n -1
+ 301.5n -0.5       351n -0.5         351.5n -0.25      401n -0.25
+ 401.5n -0.125     451n -0.125       451.5n -0.0625    501n -0.0625
+ 501.5n -6         551n -6           551.5n -2         601n -2
+ 601.5n -0.046875  651n -0.046875    651.5n -0.015625  701n -0.015625
+ 701.5n -0.046875  751n -0.046875    751.5n 0          801n 0
+ 801.5n -0.0625    851n -0.0625      851.5n 8          901n 8
+ 901.5n -0.046875  951n -0.046875    951.5n -0.015625  1001n -0.015625
+ 1001.5n -7.9375   1051n -7.9375     1051.5n -7.9375   1101n -7.9375
+ 1101.5n -0.046875 1151n -0.046875   1151.5n 8         1201n 8
+ 1201.5n 8         1251n 8           1251.5n 8         1301n 8
+ 1301.5n 4         1351n 4           1351.5n 2         1401n 2
+ 1401.5n 1         1451n 1           1451.5n 0.5       1501n 0.5
+ 1501.5n 0.25      1551n 0.25        1551.5n 0.125     1601n 0.125
+ 1601.5n 0.0625    1651n 0.0625      1651.5n -8        1701n -8
+ 1701.5n -8        1751n -8          1751.5n -8        1801n -8
+ 1801.5n -4        1851n -4          1851.5n -2        1901n -2
+ 1901.5n -1        1951n -1          1951.5n -0.5      2001n -0.5
+ 2001.5n -0.25     2051n -0.25       2051.5n -0.125    2101n -0.125
+ 2101.5n -0.0625   2151n -0.0625
+ 2151.5n -8        2201n -8          2201.5n 0         2251n 0
+ 2251.5n -8        2301n -8          2301.5n -0.0625   2351n -0.0625
+ 2351.5n -8        2401n -8          2401.5n -4        2451n -4
+ 2451.5n 0         2501n 0           2501.5n -8        2551n -8
+ 2551.5n -4        2601n -4          2601.5n -0.0625   2651n -0.0625
+ 2651.5n -8        2701n -8          2701.5n -4        2751n -4
+ 2751.5n -2        2801n -2          2801.5n 0         2851n 0
+ 2851.5n -8        2901n -8          2901.5n -4        2951n -4
+ 2951.5n -2        3001n -2          3001.5n -0.0625   3051n -0.0625
+ 3051.5n -16       3101n -16         3101.5n 0         3151n 0
+ 3151.5n -16       3201n -16         3201.5n -0.0625   3251n -0.0625
+ 3251.5n 8         3301n 8           3301.5n 0         3351n 0
+ 3351.5n 8         3401n 8           3401.5n -0.0625   3451n -0.0625
+ 3451.5n 8         3501n 8           3501.5n 4         3551n 4
+ 3551.5n 0         3601n 0           3601.5n 8         3651n 8
+ 3651.5n 4         3701n 4           3701.5n -0.0625   3751n -0.0625
+ 3751.5n 8         3801n 8           3801.5n 4         3851n 4
+ 3851.5n 2         3901n 2           3901.5n 0         3951n 0
+ 3951.5n 8         4001n 8           4001.5n 4         4051n 4
+ 4051.5n 2         4101n 2           4101.5n -0.0625   4151n -0.0625
+ 4151.5n -0.21875  6201n 0.1015625   6251n 0.1015625   6251.5n 0
+ )
bheld   isum  0  i = 1u * (v(set) > 0 ? v(set) * (1 - exp(-max(v(isum), 0) / 0.1)) : 0)
bladder steer 0  i = 1u * (v(set) < 0 ? v(set) * (1 - exp(-max({vdd} - v(steer), 0) / 0.1)) : 0)
xsteer  steer avdd isum 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
csteer  steer 0  20f

* extra sink for the diode's drop at the MSB trial, zero in the transient
idrop  isum  0  dc 0

xc avdd 0 isum clk pd cmp ib_cmp dahlix_comparator
ccmp   cmp   0  5f

.option num_threads=1
.control
set num_threads=1
save v(clk) v(isum) v(xc.ref) v(xc.rst) v(cmp) v(xc.sa_n) v(xc.sb_n) v(avdd) i(vavdd)

* ----------------------------------------------------------------------------
* reset source offset
* ----------------------------------------------------------------------------
* The review's offset runs set source_offset_mv. It is added to the device's
* own delvto, which holds its corner and mismatch shifts, and it raises a
* diode's node by about as much, so all five replica diodes are shifted.
let shift = 0
if $?source_offset_mv
  let shift = $source_offset_mv
end
if shift ne 0
  foreach device xprep0 xprep1 xprep2 xprep3 xprep4
    let vto = @m.xc.{$device}.msky130_fd_pr__pfet_01v8[delvto] + shift * 1e-3
    alter @m.xc.{$device}.msky130_fd_pr__pfet_01v8[delvto] = vto
  end
end

* The DC sweeps hold the clock high. With the clock low the latch decides and
* the reset switch would hold isum on the source.
op
let supply = v(avdd)
alter vhigh dc = $&supply

* settled isum from -1.25 to +1.25 LSB of bench current, clock high
dc vset -0.078125 0.078125 0.015625
let settled = v(isum)
let apart = v(isum) - v(xc.ref)

* isum drop from I_b to I_b + 9 uA in the diode
dc idrop 0 9u 9u
let drop = v(isum)[0] - v(isum)[1]
alter vhigh dc = 0

tran 0.05n 6850n 0 0.2n
meas tran vsupply find v(avdd) at=10n
let half = vsupply / 2
let sides = v(xc.sa_n) + v(xc.sb_n)
let trip = 1.5 * vsupply
let perlsb = dc1.settled[5] - dc1.settled[1]

* ----------------------------------------------------------------------------
* decisions of the trial cycles
* ----------------------------------------------------------------------------
compose expect values 1 1 0 1 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 1 1 1 0 1 1 1 1 1 0 1 1 1 1 1 1 1 0
compose trial values 64 64 (-64) 0 (-256) (-16) (-8) (-4) (-2) (-1) (-96) (-32) (-0.75) (-0.25) (-0.75) 0 (-1) 128 (-0.75) (-0.25) (-127) (-127) (-0.75) 128 128 128 64 32 16 8 4 2 1 (-128) (-128) (-128) (-64) (-32) (-16) (-8) (-4) (-2) (-1) (-128) 0 (-128) (-1) (-128) (-64) 0 (-128) (-64) (-1) (-128) (-64) (-32) 0 (-128) (-64) (-32) (-1) (-256) 0 (-256) (-1) 128 0 128 (-1) 128 64 0 128 64 (-1) 128 64 32 0 128 64 32 (-1)
let trials = 83
let wrong = 0
let slowest = 0
let decided = vector(trials)
let k = 0
while k lt trials
  let tfall = k * 50n + 25n
  let tend = k * 50n + 49n
  let tside = 1
  meas tran tside when sides=trip fall=1 from=$&tfall
  let taken = (tside - tfall) * 1e9
  if taken gt 15
    echo "slow decision in cycle $&k, $&taken ns to the detectors"
  end
  let slowest = max(slowest, tside - tfall)
  let level = -10
  meas tran level find v(cmp) at=$&tend
  let got = level gt half
  let decided[k] = got
  if level lt -5
    let wrong = wrong + 1
    echo "no cmp level in cycle $&k"
  end
  if got ne expect[k]
    let wrong = wrong + 1
    echo "wrong decision in cycle $&k"
  end
  let k = k + 1
end

* The SR latch and buffer add their delay once, taken in cycle 2, where cmp
* falls whatever the offset.
let tside = 1
let tcmp = 2
meas tran tside when sides=trip fall=1 from=125n
meas tran tcmp when v(cmp)=$&half cross=1 from=125n
let latch = tcmp - tside

* ----------------------------------------------------------------------------
* near-balance cases after a history
* ----------------------------------------------------------------------------
* isum is read where the cell's own latch reset falls, so a cell that releases
* its latch after the clock edge is judged where it decides. The error is in
* LSB of held minus ladder, positive toward acceptance.
compose recovery values 44 46 49 52 56 60 62 64 66 68 71 74 78 82
let balanced = vector(trials) * 0
let release_error = 0
let recovery_wrong = 0
let j = 0
while j lt 14
  let k = recovery[j]
  let balanced[k] = 1
  let tstart = k * 50n
  let trelease = -1
  meas tran trelease when v(xc.rst)=$&half fall=1 from=$&tstart
  let vnow = -9
  if (trelease gt tstart) and (trelease lt (tstart + 50n))
    meas tran vnow find v(isum) at=$&trelease
  end
  if vnow lt -5
    let release_error = 99
    echo "no latch release in cycle $&k"
  else
    let index = (trial[k] + 1.25) / 0.25
    let error = (vnow - dc1.settled[index]) / perlsb
    let release_error = max(release_error, abs(error))
    let late = (trelease - tstart - 25n) * 1e9
    let value = trial[k]
    let want = expect[k]
    let got = decided[k]
    echo "recovery cycle $&k trial $&value LSB expected $&want decided $&got, release $&late ns after the clock, isum $&error LSB from settled"
  end
  if decided[k] ne expect[k]
    let recovery_wrong = recovery_wrong + 1
  end
  let j = j + 1
end

* ----------------------------------------------------------------------------
* offset from the ramp
* ----------------------------------------------------------------------------
let offset = 99
let k = trials + 1
while k lt trials + 41
  let tend = k * 50n + 49n
  let level = -10
  meas tran level find v(cmp) at=$&tend
  if level lt -5
    let offset = 98
  end
  if level gt half
    if offset gt 90
      let tnow = k * 50n + 25n
      let offset = -3 + 5.125 * (tnow - 25n - 4151.5n) / 2049.5n
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* decisions against the own threshold
* ----------------------------------------------------------------------------
* A mismatch sample moves the threshold, so each trial is also judged against
* the offset found above. Trials within 0.25 LSB of that threshold are left out.
let mistaken = 0
let recovery_mistaken = 0
let judged = 0
let k = 0
while k lt trials
  let margin = trial[k] + 0.5 - offset
  if abs(margin) gt 0.25
    let judged = judged + 1
    let want = margin gt 0
    if decided[k] ne want
      let mistaken = mistaken + 1
      let recovery_mistaken = recovery_mistaken + balanced[k]
      echo "wrong decision against the own threshold in cycle $&k"
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* supply current, active and powered down
* ----------------------------------------------------------------------------
meas tran iactive avg i(vavdd) from=4150n to=6150n
meas tran ipd avg i(vavdd) from=6650n to=6850n
meas tran pdlevel find v(cmp) at=6849n

* ----------------------------------------------------------------------------
* isum at 24.5 ns against its settled value
* ----------------------------------------------------------------------------
* The latch sees isum against ref, and both move together after a large trial,
* so the difference is the settling figure and isum alone is printed beside it.
compose near values 3 9 12 13 14 15 16 18 19 22 32 42
let settle = 0
let drift = 0
let j = 0
while j lt 12
  let t = near[j] * 50n + 24.5n
  let vnow = 9
  let vref = 0
  meas tran vnow find v(isum) at=$&t
  meas tran vref find v(xc.ref) at=$&t
  let index = (trial[near[j]] + 1.25) / 0.25
  let alone = abs(vnow - dc1.settled[index]) / abs(perlsb)
  let error = abs(vnow - vref - dc1.apart[index]) / abs(perlsb)
  let cycle = near[j]
  echo "cycle $&cycle error $&error isum alone $&alone LSB"
  let settle = max(settle, error)
  let drift = max(drift, alone)
  let j = j + 1
end

let drop = dc2.drop
let correct = wrong eq 0
let correct_own = (mistaken eq 0) and (offset lt 90)
let decision = (slowest + latch) * 1e9
let active = -iactive * 1e6
let asleep = -ipd * 1e9
echo "offset_lsb = $&offset"
echo "decision_ns = $&decision"
echo "settle_lsb = $&settle"
echo "settle_isum_lsb = $&drift"
echo "correct = $&correct"
echo "correct_own = $&correct_own"
echo "judged_own = $&judged"
echo "supply_ua = $&active"
echo "pd_supply_na = $&asleep"
echo "pd_cmp_v = $&pdlevel"
echo "msb_drop_v = $&drop"
echo "release_error_lsb = $&release_error"
echo "recovery_wrong = $&recovery_wrong"
echo "recovery_wrong_own = $&recovery_mistaken"
echo "source_offset_mv = $&shift"
.endc

.end
