dahlix_bias line currents, boost, power-down current and release
************************************************************************
* bias_dc.sp  line currents, boost, power-down current and release
************************************************************************
* Gear integration, because trapezoidal ringing on the large gate nodes reads
* as spikes in i(vdd)
.option num_threads=1 method=gear

* ---------------------------------------------------------------------
* Supplies, reference and controls
* ---------------------------------------------------------------------
* The bias block has avdd to itself. The sink lines' loads sit on vload,
* so i(vdd) is the block's own current.
vdd   avdd  0 {vdd}
vload aload 0 {vdd}
iref  0 iref 1u
rref  iref 0 100meg
cref  iref 0 1p

* pd and boost follow 0 or 1 control sources, scaled to the supply. In the
* transient pd is high from 100 ns to 3.1 us, then released.
vcpd    cpd    0 dc 0 pulse(0 1 100n 0.5n 0.5n 3u 1)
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
vmped  aload   ped_a  0
xlped  ib_ped  ib_ped  ped_a  aload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmlcas aload   lcas_a 0
xllcas ib_lcas ib_lcas lcas_a aload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmvgp  aload   vgp_a  0
xlvgp  vgp     vgp     vgp_a  aload sky130_fd_pr__pfet_01v8 w=26.88 l=18 nf=64 ad=7.8 as=7.8 pd=91 ps=91
xlbst  bgate   bgate   vgp_a  aload sky130_fd_pr__pfet_01v8 w=53.76 l=18 nf=128 ad=15.6 as=15.6 pd=182 ps=182
sbst   vgp     bgate   cboost 0 switch
rbst   bgate   aload   1g
.model switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
vmmcas ib_mcas mcas_a 0
xlmcas mcas_a  mcas_a  0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcmp  ib_cmp  cmp_a  0
xlcmp  cmp_a   cmp_a   0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias

.control
set num_threads=1

* ---------------------------------------------------------------------
* Operating point from scratch
* ---------------------------------------------------------------------
* No start-up help is given, so the block must find this state by itself.
op
let i_ped_ua = i(vmped) * 1e6
let i_lcas_ua = i(vmlcas) * 1e6
let i_master_ua = i(vmvgp) * 1e6
let i_mcas_ua = i(vmmcas) * 1e6
let i_cmp_ua = i(vmcmp) * 1e6
let bias_avdd_ua = -i(vdd) * 1e6
let iref_v = v(iref)
let line_v = v(xdut.line)
let diode_drain_v = v(xdut.diode_bot)
let drain_offset_mv = (v(xdut.diode_bot) - v(xdut.master_sink)) * 1e3
echo "i_ped_ua = $&i_ped_ua"
echo "i_mcas_ua = $&i_mcas_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_lcas_ua = $&i_lcas_ua"
echo "i_master_ua = $&i_master_ua"
echo "bias_avdd_ua = $&bias_avdd_ua"
echo "iref_v = $&iref_v"
echo "line_v = $&line_v"
echo "diode_drain_v = $&diode_drain_v"
echo "drain_offset_mv = $&drain_offset_mv"
set op_ped = "$&i_ped_ua"
set op_lcas = "$&i_lcas_ua"
set op_master = "$&i_master_ua"
set op_mcas = "$&i_mcas_ua"
set op_cmp = "$&i_cmp_ua"

* ---------------------------------------------------------------------
* Boost
* ---------------------------------------------------------------------
alter vcboost dc = 1
op
let i_master_boost_ua = i(vmvgp) * 1e6
let boost_ratio = i(vmvgp) * 1e6 / $op_master
echo "i_master_boost_ua = $&i_master_boost_ua"
echo "boost_ratio = $&boost_ratio"
alter vcboost dc = 0

* ---------------------------------------------------------------------
* Power-down current and release
* ---------------------------------------------------------------------
* avdd is averaged over the last microsecond of pd, after every line has
* lost its charge. After the release at 3.1 us each line must return to
* its operating point, which shows the block restarts in the right state.
save i(vdd) i(vmped) i(vmlcas) i(vmvgp) i(vmmcas) i(vmcmp)
tran 1n 9u 0 5n
let idd_pd = 1
let back_ped = 0
let back_lcas = 0
let back_master = 0
let back_mcas = 0
let back_cmp = 0
meas tran idd_pd avg i(vdd) from=2.1u to=3.1u
meas tran back_ped avg i(vmped) from=8.5u to=9u
meas tran back_lcas avg i(vmlcas) from=8.5u to=9u
meas tran back_master avg i(vmvgp) from=8.5u to=9u
meas tran back_mcas avg i(vmmcas) from=8.5u to=9u
meas tran back_cmp avg i(vmcmp) from=8.5u to=9u
let pd_avdd_na = -idd_pd * 1e9
let error_ped = abs(back_ped * 1e6 / $op_ped - 1)
let error_lcas = abs(back_lcas * 1e6 / $op_lcas - 1)
let error_master = abs(back_master * 1e6 / $op_master - 1)
let error_mcas = abs(back_mcas * 1e6 / $op_mcas - 1)
let error_cmp = abs(back_cmp * 1e6 / $op_cmp - 1)
let release_error_pct = 100 * max(error_ped, max(error_lcas, max(error_master, max(error_mcas, error_cmp))))
echo "pd_avdd_na = $&pd_avdd_na"
echo "release_error_pct = $&release_error_pct"
.endc
.end
