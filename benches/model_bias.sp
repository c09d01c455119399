dahlix_bias line currents of the converter model
************************************************************************
* model_bias.sp  bias line currents into diode loads
************************************************************************
* The block decks of the model take these currents from ideal sources,
* because their operating points then converge without source stepping.
.option num_threads=1 reltol=1e-5

* ---------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------
vavdd  avdd  0     {vdd}
vload  aload 0     {vdd}
iref   0     iref  1u
rref   iref  0     100meg
cref   iref  0     1p
vpd    pd    0     0
vboost boost 0     0

* ---------------------------------------------------------------------
* Line loads
* ---------------------------------------------------------------------
* PMOS diodes on the sink lines, NMOS diodes on the source lines, as in
* the bias block's testbench; the vgp load has the master's 64 units.
vmped  aload   ped_a  0
xlped  ib_ped  ib_ped  ped_a  aload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmlcas aload   lcas_a 0
xllcas ib_lcas ib_lcas lcas_a aload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmvgp  aload   vgp_a  0
xlvgp  vgp     vgp     vgp_a  aload sky130_fd_pr__pfet_01v8 w=26.88 l=18 nf=64 ad=7.8 as=7.8 pd=91 ps=91
vmmcas ib_mcas mcas_a 0
xlmcas mcas_a  mcas_a  0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmcmp  ib_cmp  cmp_a  0
xlcmp  cmp_a   cmp_a   0      0    sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias

.control
set num_threads=1
op
let line_ped = i(vmped)
let line_mcas = i(vmmcas)
let line_cmp = i(vmcmp)
let line_lcas = i(vmlcas)
let line_master = i(vmvgp)
echo "line_ped = $&line_ped"
echo "line_mcas = $&line_mcas"
echo "line_cmp = $&line_cmp"
echo "line_lcas = $&line_lcas"
echo "line_master = $&line_master"

* The amplifier loop's line nodes, which the trial noise deck takes as
* nodesets. iref is left out: it carries the amplifier's offset, which
* another deck draws anew.
let node_line = v(xdut.line)
let node_line_slow = v(xdut.line_slow)
let node_line_drive = v(xdut.line_drive)
echo "node_line = $&node_line"
echo "node_line_slow = $&node_line_slow"
echo "node_line_drive = $&node_line_drive"
.endc
.end
