* Dahlix ladder gate line after power-down release
************************************************************************
* gate_line_step.sp  ladder full scale after a power-down release
************************************************************************
.option num_threads=1 method=gear

* pd falls at 1 us with every bit on. boost follows the controller's
* sequence: it rises 3 clock cycles after the release and lasts 10 cycles.
.param trelease=1.0u
.param tboost={trelease + 150n}
.param tboostend={tboost + 500n}

Vavdd  avdd 0 {vdd}
Iref   0 iref 1u
Rref   iref 0 100Meg
Cref   iref 0 1p
Vpd    pd_src 0 PWL(0 {vdd} {trelease} {vdd} {trelease+0.5n} 0)
Rpd    pd_src pd 1k
Vboost boost_src 0 PWL(0 0 {tboost} 0 {tboost+0.5n} {vdd} {tboostend} {vdd} {tboostend+0.5n} 0)
Rboost boost_src boost 1k
Vbits  bits 0 {vdd}

* ---------------------------------------------------------------------------
* isum held at the comparator's balance voltage
* ---------------------------------------------------------------------------
Vbal   avdd_bal 0 {vdd}
Xbal   balance balance avdd_bal avdd_bal sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibal   balance 0 1u
Ehold  held 0 balance 0 1
Vmeas  isum held 0

* ---------------------------------------------------------------------------
* Bias lines loaded by diodes like their blocks' own
* ---------------------------------------------------------------------------
Xped   ib_ped ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmcas  ib_mcas ib_mcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcmpb  ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xbias   avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias
Xladder avdd 0 isum vgp ib_lcas pd boost bits bits bits bits bits bits bits bits dahlix_ladder

.tran 1n 20u
.save i(Vmeas) v(vgp) v(iref)

.control
set num_threads=1
run
* The times below follow trelease and tboostend, and 62.5e-9 is one LSB.
meas tran final avg i(vmeas) from=19.5u to=20u
meas tran at_boost_end find i(vmeas) at=1.65u
meas tran at_1us find i(vmeas) at=2.0u
meas tran at_2us find i(vmeas) at=3.0u
let deviation = abs(i(vmeas) - final) / 62.5e-9
meas tran inside when deviation=1 cross=last
let residue_boost_end_lsb = (at_boost_end - final) / 62.5e-9
let residue_1us_lsb = (at_1us - final) / 62.5e-9
let residue_2us_lsb = (at_2us - final) / 62.5e-9
let settle_1lsb_us = (inside - 1.0e-6) * 1e6
let full_scale_ua = final * 1e6
echo "full_scale_ua = $&full_scale_ua"
echo "residue_boost_end_lsb = $&residue_boost_end_lsb"
echo "residue_1us_lsb = $&residue_1us_lsb"
echo "residue_2us_lsb = $&residue_2us_lsb"
echo "settle_1lsb_us = $&settle_1lsb_us"
.endc
.end
