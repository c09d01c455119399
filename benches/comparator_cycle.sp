dahlix_comparator bit-cycle bench
******************************************************************************
* comparator_cycle.sp  comparator bit cycles, offset ramp and power-down
******************************************************************************

* ----------------------------------------------------------------------------
* supplies, bias and clock
* ----------------------------------------------------------------------------
vavdd  avdd  0  {vdd}
vbias  vb    0  {vdd}
ibias  vb    ib_cmp  pwl(0 1u 3101n 1u 3101.5n 0)

vclk   clkin 0  pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclk   clkin clk  1k
vpd    pdin  0  pwl(0 0 3101n 0 3101.5n {vdd})
rpd    pdin  pd   1k

* ----------------------------------------------------------------------------
* isum load: 150 fF of the other blocks and held minus ladder
* ----------------------------------------------------------------------------
* vset gives held minus ladder in uA, stepped 1 ns after each rising edge.
* Cycles 0 to 3 track 4 uA, reject the MSB by 4 uA and put b6 half an LSB
* above its threshold. Cycle 4 rejects by 16 uA, cycles 10 and 11 by 6 uA and
* 2 uA before near-balance trials, and cycle 17 tracks 8 uA before an MSB near
* balance. From cycle 20 a slow ramp crosses the threshold from 3 LSB below to
* 2 LSB above for the offset.
* The held output and the ladder lose their current within about 0.1 V of the
* rails, as their own output devices do.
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
+ 1001.5n -0.21875  3051n 0.1015625   3101n 0.1015625   3101.5n 0
+ )
bbench isum  0  i = 1u * (v(set) > 0 ? v(set) * (1 - exp(-v(isum) / 0.1))
+                                 : v(set) * (1 - exp(-({vdd} - v(isum)) / 0.1)))

xc avdd 0 isum clk pd cmp ib_cmp dahlix_comparator
ccmp   cmp   0  5f

.option num_threads=1
.control
set num_threads=1
save v(clk) v(isum) v(xc.ref) v(cmp) v(xc.sa_n) v(xc.sb_n) v(avdd) i(vavdd)

* settled isum from -1.25 to +0.25 LSB of bench current, clock low
dc vset -0.078125 0.015625 0.015625
let settled = v(isum)
let apart = v(isum) - v(xc.ref)

tran 0.05n 3700n 0 0.2n
meas tran vsupply find v(avdd) at=10n
let half = vsupply / 2
let sides = v(xc.sa_n) + v(xc.sb_n)
let trip = 1.5 * vsupply

* ----------------------------------------------------------------------------
* decisions of the trial cycles
* ----------------------------------------------------------------------------
compose expect values 1 1 0 1 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1
compose trial values 64 64 (-64) 0 (-256) (-16) (-8) (-4) (-2) (-1) (-96) (-32) (-0.75) (-0.25) (-0.75) 0 (-1) 128 (-0.75) (-0.25)
let wrong = 0
let slowest = 0
let k = 0
while k lt 20
  let tfall = k * 50n + 25n
  let tend = k * 50n + 49n
  meas tran tside when sides=trip fall=1 from=$&tfall
  let slowest = max(slowest, tside - tfall)
  meas tran level find v(cmp) at=$&tend
  let got = level gt half
  if got ne expect[k]
    let wrong = wrong + 1
    echo "wrong decision in cycle $&k"
  end
  let k = k + 1
end

* The SR latch and buffer add their delay once, taken in cycle 2, where cmp
* falls whatever the offset.
meas tran tside when sides=trip fall=1 from=125n
meas tran tcmp when v(cmp)=$&half cross=1 from=125n
let latch = tcmp - tside

* ----------------------------------------------------------------------------
* offset from the ramp
* ----------------------------------------------------------------------------
let offset = 99
let k = 21
while k lt 61
  let tend = k * 50n + 49n
  meas tran level find v(cmp) at=$&tend
  if level gt half
    if offset gt 90
      let tnow = k * 50n + 25n
      let offset = -3 + 5.125 * (tnow - 25n - 1001.5n) / 2049.5n
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* supply current, active and powered down
* ----------------------------------------------------------------------------
meas tran iactive avg i(vavdd) from=1000n to=3000n
meas tran ipd avg i(vavdd) from=3500n to=3700n
meas tran pdlevel find v(cmp) at=3699n

* ----------------------------------------------------------------------------
* isum at 24.5 ns against its settled value
* ----------------------------------------------------------------------------
* The latch sees isum against ref, and both move together after a large trial,
* so the difference is the settling figure and isum alone is printed beside it.
compose near values 3 9 12 13 14 15 16 18 19
let perlsb = dc1.settled[5] - dc1.settled[1]
let settle = 0
let drift = 0
let j = 0
while j lt 9
  let t = near[j] * 50n + 24.5n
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

let correct = wrong eq 0
let decision = (slowest + latch) * 1e9
let active = -iactive * 1e6
let asleep = -ipd * 1e9
echo "offset_lsb = $&offset"
echo "decision_ns = $&decision"
echo "settle_lsb = $&settle"
echo "settle_isum_lsb = $&drift"
echo "correct = $&correct"
echo "supply_ua = $&active"
echo "pd_supply_na = $&asleep"
echo "pd_cmp_v = $&pdlevel"
.endc

.end
