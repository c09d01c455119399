dahlix_bias regulated diode loop gain by double injection
************************************************************************
* bias_loop.sp  phase margin of the regulated reference diode
************************************************************************
.option num_threads=1

* ---------------------------------------------------------------------
* Supply, reference and controls
* ---------------------------------------------------------------------
vdd    avdd     0 {vdd}
iref   0        iref 1u
rref   iref     0 100meg
cref   iref     0 1p
vpd    pd       0 0
vboost boost    0 0
vbits  bits     0 {vdd}

* ---------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------
* The ladder with every bit on, isum held at balance, and diode loads on
* the other lines, as in the wake-up bench
vbal   avdd_bal 0 {vdd}
xbal   balance  balance avdd_bal avdd_bal sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibal   balance  0 1u
ehold  isum     0 balance 0 1
xped   ib_ped   ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcas  ib_mcas  ib_mcas 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmpb  ib_cmp   ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut    avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias
xladder avdd 0 isum vgp ib_lcas pd boost bits bits bits bits bits bits bits bits dahlix_ladder

* ---------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------
* Both metal ties in the cell are opened below, and the loop is measured at
* each: at the input pair's gate (sources 1) and between the amplifier's
* output and the diode's gate (sources 2). The two figures must agree. The
* unused break stays shorted by its source, which is 0 V in DC.
vinj1  xdut.amp_in iref dc 0 ac 0
iinj1  0 xdut.amp_in dc 0 ac 0
vinj2  xdut.line_drive xdut.line_out dc 0 ac 0
iinj2  0 xdut.line_drive dc 0 ac 0

.control
set num_threads=1
alter @r.xdut.rtie_in[resistance] = 1e15
alter @r.xdut.rtie_line[resistance] = 1e15
op
let line_v = v(xdut.line)
let iref_v = v(iref)
let reference_v = v(xdut.line_slow)
echo "line_v = $&line_v"
echo "iref_v = $&iref_v"
echo "reference_v = $&reference_v"

set worst = 1000

* ---------------------------------------------------------------------
* Cut 1, the whole loop at the input pair's gate
* ---------------------------------------------------------------------
alter @vinj1[acmag] = 1
ac dec 40 1k 10g
set vplot = $curplot
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 40 1k 10g
alter @iinj1[acmag] = 0
let tv = -{$vplot}.v(iref) / {$vplot}.v(xdut.amp_in)
let ti = i(vinj1) / (1 - i(vinj1))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let unity = -1
meas ac unity when gain_db = 0
meas ac phase_unity find phase_deg at = unity
let margin = 180 + phase_unity
if margin > 180
  let margin = margin - 360
end
if unity < 0
  let margin = -999
end
let crossover_mhz = unity / 1e6
echo "phase_margin_outer_deg = $&margin"
echo "crossover_outer_mhz = $&crossover_mhz"
if margin < $worst
  set worst = "$&margin"
end

* ---------------------------------------------------------------------
* Cut 2, between the amplifier's output and the diode's gate
* ---------------------------------------------------------------------
alter @vinj2[acmag] = 1
ac dec 40 1k 10g
set vplot = $curplot
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 40 1k 10g
alter @iinj2[acmag] = 0
let tv = -{$vplot}.v(xdut.line_out) / {$vplot}.v(xdut.line_drive)
let ti = i(vinj2) / (1 - i(vinj2))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let unity = -1
meas ac unity when gain_db = 0
meas ac phase_unity find phase_deg at = unity
let margin = 180 + phase_unity
if margin > 180
  let margin = margin - 360
end
if unity < 0
  let margin = -999
end
let crossover_mhz = unity / 1e6
echo "phase_margin_line_deg = $&margin"
echo "crossover_line_mhz = $&crossover_mhz"
if margin < $worst
  set worst = "$&margin"
end
echo "phase_margin_deg = $worst"
.endc
.end
