dahlix_bias line currents, boost and power-down current
************************************************************************
* bias_dc.sp  line currents, boost and power-down current
************************************************************************
* Gear integration, because trapezoidal ringing on the large gate nodes reads
* as spikes in i(vdd)
.option num_threads=1 method=gear

* ---------------------------------------------------------------------
* Supply, reference and controls
* ---------------------------------------------------------------------
vdd   avdd 0 {vdd}
iref  0 iref 1u
rref  iref 0 100meg
cref  iref 0 1p

* pd and boost follow 0 or 1 control sources, scaled to the supply.
* pd rises at 100 ns in the transient.
vcpd    cpd    0 dc 0 pulse(0 1 100n 0.5n 0.5n 10u 1)
vcboost cboost 0 0
epd     spd    0 cpd    0 {vdd}
eboost  sboost 0 cboost 0 {vdd}
rpd     spd    pd    1k
rboost  sboost boost 1k

* ---------------------------------------------------------------------
* Line loads
* ---------------------------------------------------------------------
* PMOS diodes on the sink lines, NMOS diodes on the source lines. The vgp
* load has the master's 64 units as fingers of one device, and the 128 boost
* units as a second one that a bench switch joins while boost is high.
vmped  avdd   ped_a  0
xlped  ib_ped  ib_ped  ped_a  avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmlcas avdd   lcas_a 0
xllcas ib_lcas ib_lcas lcas_a avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmvgp  avdd   vgp_a  0
xlvgp  vgp     vgp     vgp_a  avdd sky130_fd_pr__pfet_01v8 w=26.88 l=18 nf=64 ad=7.8 as=7.8 pd=91 ps=91
xlbst  bgate   bgate   vgp_a  avdd sky130_fd_pr__pfet_01v8 w=53.76 l=18 nf=128 ad=15.6 as=15.6 pd=182 ps=182
sbst   vgp     bgate   cboost 0 switch
rbst   bgate   avdd    1g
.model switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vmmcas ib_mcas mcas_a 0
xlmcas mcas_a  mcas_a  0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcmp  ib_cmp  cmp_a  0
xlcmp  cmp_a   cmp_a   0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias

.control
set num_threads=1

* ---------------------------------------------------------------------
* Line currents
* ---------------------------------------------------------------------
op
let i_ped_ua = i(vmped) * 1e6
let i_lcas_ua = i(vmlcas) * 1e6
let i_master_ua = i(vmvgp) * 1e6
let i_mcas_ua = i(vmmcas) * 1e6
let i_cmp_ua = i(vmcmp) * 1e6
let vgp_v = v(vgp)
echo "i_ped_ua = $&i_ped_ua"
echo "i_mcas_ua = $&i_mcas_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_lcas_ua = $&i_lcas_ua"
echo "i_master_ua = $&i_master_ua"
let value = v(vgp)
set vgp_normal = "$&value"

* ---------------------------------------------------------------------
* Boost
* ---------------------------------------------------------------------
alter vcboost dc = 1
op
let i_master_boost_ua = i(vmvgp) * 1e6
echo "i_master_boost_ua = $&i_master_boost_ua"
alter vcboost dc = 0

* ---------------------------------------------------------------------
* Power-down current
* ---------------------------------------------------------------------
* avdd is averaged over the last microsecond of 3 us, after every line has
* lost its charge.
save i(vdd)
tran 1n 3u 0 5n
meas tran idd_active avg i(vdd) from=50n to=95n
meas tran idd_pd avg i(vdd) from=2u to=3u
let pd_avdd_na = -idd_pd * 1e9
let active_avdd_ua = -idd_active * 1e6
echo "pd_avdd_na = $&pd_avdd_na"
echo "active_avdd_ua = $&active_avdd_ua"
.endc
.end
