dahlix_bias wake-up of every bias line and the ladder's full scale
************************************************************************
* bias_wake.sp  bias line settling after a power-down release
************************************************************************
* Gear integration, because trapezoidal ringing on the gate lines reads as
* spikes in the line currents
.option num_threads=1 method=gear

* pd falls at trelease with every bit on. boost follows the controller: it
* rises 3 clock cycles of 50 ns after the release and lasts boost_cycles.
.param trelease    = 0.5u
.param boost_cycles = 31
.param tboost      = {trelease + 150n}
.param tboostend   = {tboost + boost_cycles * 50n}

* ---------------------------------------------------------------------
* Supply, reference and controls
* ---------------------------------------------------------------------
vdd    avdd      0 {vdd}
iref   0         iref 1u
rref   iref      0 100meg
cref   iref      0 1p
vpd    pd_src    0 pwl(0 {vdd} {trelease} {vdd} {trelease + 0.5n} 0)
rpd    pd_src    pd 1k
vboost boost_src 0 pwl(0 0 {tboost} 0 {tboost + 0.5n} {vdd} {tboostend} {vdd} {tboostend + 0.5n} 0)
rboost boost_src boost 1k
vbits  bits      0 {vdd}

* ---------------------------------------------------------------------
* isum held at the comparator's balance voltage
* ---------------------------------------------------------------------
vbal   avdd_bal  0 {vdd}
xbal   balance   balance avdd_bal avdd_bal sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibal   balance   0 1u
ehold  held      0 balance 0 1
vsum   isum      held 0

* ---------------------------------------------------------------------
* Bias line loads
* ---------------------------------------------------------------------
* Diodes like the mirror's and the comparator's own, each with a meter
vmped  ped_load  ib_ped 0
xped   ped_load  ped_load avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmmcas ib_mcas   mcas_load 0
xmcas  mcas_load mcas_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcmp  ib_cmp    cmp_load 0
xcmpb  cmp_load  cmp_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmlcas lcas_line ib_lcas 0
vmvgp  vgp_line  vgp 0

xbias   avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias
xladder avdd 0 isum vgp_line lcas_line pd boost bits bits bits bits bits bits bits bits dahlix_ladder

.tran 1n 8u
.save i(vsum) i(vmped) i(vmmcas) i(vmcmp) i(vmlcas) i(vmvgp)

.control
set num_threads=1
run

* ---------------------------------------------------------------------
* Settled values over the last 0.5 us
* ---------------------------------------------------------------------
meas tran final_full_scale avg i(vsum)   from=7.5u to=8u
meas tran final_ped        avg i(vmped)  from=7.5u to=8u
meas tran final_mcas       avg i(vmmcas) from=7.5u to=8u
meas tran final_cmp        avg i(vmcmp)  from=7.5u to=8u
meas tran final_lcas       avg i(vmlcas) from=7.5u to=8u
meas tran final_vgp        avg i(vmvgp)  from=7.5u to=8u
meas tran final_tail_full_scale avg i(vsum) from=6.5u to=7u

* ---------------------------------------------------------------------
* Settling within 0.1 %
* ---------------------------------------------------------------------
* Each time is the last crossing of 0.1 % after the release. A time left at
* -1 means the measure did not run, and is printed as a failure.
let release = 0.5e-6
let worst = 0
let failed = 0

let deviation = abs(i(vsum) / final_full_scale - 1)
let cross_full_scale = -1
meas tran cross_full_scale when deviation=1e-3 cross=last
let deviation = abs(i(vmped) / final_ped - 1)
let cross_ped = -1
meas tran cross_ped when deviation=1e-3 cross=last
let deviation = abs(i(vmmcas) / final_mcas - 1)
let cross_mcas = -1
meas tran cross_mcas when deviation=1e-3 cross=last
let deviation = abs(i(vmcmp) / final_cmp - 1)
let cross_cmp = -1
meas tran cross_cmp when deviation=1e-3 cross=last
let deviation = abs(i(vmlcas) / final_lcas - 1)
let cross_lcas = -1
meas tran cross_lcas when deviation=1e-3 cross=last
let deviation = abs(i(vmvgp) / final_vgp - 1)
let cross_vgp = -1
meas tran cross_vgp when deviation=1e-3 cross=last

let settle_full_scale_us = (cross_full_scale - release) * 1e6
let settle_ped_us        = (cross_ped - release) * 1e6
let settle_mcas_us       = (cross_mcas - release) * 1e6
let settle_cmp_us        = (cross_cmp - release) * 1e6
let settle_lcas_us       = (cross_lcas - release) * 1e6
let settle_vgp_us        = (cross_vgp - release) * 1e6
let settle_worst_us = max(settle_full_scale_us, max(settle_ped_us, max(settle_mcas_us, max(settle_cmp_us, max(settle_lcas_us, settle_vgp_us)))))
let earliest = min(cross_full_scale, min(cross_ped, min(cross_mcas, min(cross_cmp, min(cross_lcas, cross_vgp)))))
if earliest < 0
  let settle_worst_us = 99
end

* drift of the full scale over the last microsecond, to show the transient is long enough
let full_scale_drift_pct = 100 * abs(final_full_scale / final_tail_full_scale - 1)
let full_scale_ua = final_full_scale * 1e6
let master_ua = final_vgp * 1e6

echo "full_scale_ua = $&full_scale_ua"
echo "master_ua = $&master_ua"
echo "full_scale_drift_pct = $&full_scale_drift_pct"
echo "settle_full_scale_us = $&settle_full_scale_us"
echo "settle_ped_us = $&settle_ped_us"
echo "settle_mcas_us = $&settle_mcas_us"
echo "settle_cmp_us = $&settle_cmp_us"
echo "settle_lcas_us = $&settle_lcas_us"
echo "settle_vgp_us = $&settle_vgp_us"
echo "settle_worst_us = $&settle_worst_us"
.endc
.end
