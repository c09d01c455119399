************************************************************************
* dahlix_mirror.spice  regulated input mirror and held output
************************************************************************

.subckt dahlix_mirror avdd avss iin gd gh isum pd ib_ped ib_mcas

* ---------------------------------------------------------------------
* Power-down inverter
* ---------------------------------------------------------------------
xpdp  pdb    pd     avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage at 125 C
xpdn  pdb    pd     avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for leakage at 125 C

* ---------------------------------------------------------------------
* Pedestal sources
* ---------------------------------------------------------------------
* Every branch is a self-cascode. The lower units (8/8, one in the diode,
* six in each pedestal) set the current, and the wide upper devices hold
* their drains at the same voltage, so iin and isum can sit apart.
xpdl  pdm    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 64 um2 for matching (six units carry 96 LSB, 1 % is 1 LSB); W/L 1 keeps iin's headroom at ss_cold
xpdu  pdd    ib_ped pdm  avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x the unit's W/L

xpi1  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ six units, I_p = 6 uA for tau
xpi2  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi3  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi4  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi5  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi6  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpiu  pid    ib_ped pim  avdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8x the units' W/L

xpo1  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched copy of the six
xpo2  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo3  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo4  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo5  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo6  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpou  pod    ib_ped pom  avdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8x the units' W/L

* Power-down cuts every branch and grounds the gate line. The diode then
* recovers the line from below with its own large current, which is far
* faster than the 1 uA sink could pull it down from avdd.
xpds  ib_ped pdb    pdd  avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS, the line is too low for a PMOS
xpis  iin    pd     pid  avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long to hold leakage down at 125 C
xpos  isum   pd     pod  avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the iin side
xpgnd ib_ped pd     avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, it leaks into ib_ped

* ---------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------
xct   ib_mcas ib_mcas stack avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode at 1/5 current density
xcb   stack   ib_mcas foot  avss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 V on the mirror drains
xcf   foot    pdb     avss  avss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few mV in the stack
xcd   ib_mcas pd      avss  avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, it leaks from ib_mcas

* ---------------------------------------------------------------------
* Input side
* ---------------------------------------------------------------------
* Four units in each mirror device, so the pair can be drawn in common
* centroid with the held side.
xci   iin   ib_mcas drin avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 V saturation at 38 uA
xmi1  drin  gd      smi1 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 192 um2 a side for the ratio, W/L 21 for weak inversion
xmi2  drin  gd      smi2 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi3  drin  gd      smi3 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi4  drin  gd      smi4 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------------
* Diode regulation
* ---------------------------------------------------------------------
* The follower drives gd from iin, so C_gh and the mirror gates hang on
* its output and not on iin. It sits with the track switch in one p-well
* inside a deep n-well on avdd, body on gd, because a grounded body would
* put iin above avdd at ss_cold.
rtie  iin   fg      sky130_fd_pr__res_generic_m1 w=1 l=2 $ metal tie, the loop bench opens it
xfol  fold  fg      gd   gd   sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ near weak inversion, low VGS for the iin headroom
xfsw  fold  pd      avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a few mV at 30 uA
xfsk  gd    sink_gate fsrc avss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 to 28 uA from the 1 uA line over the three corners
xfft  fsrc  pdb     avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few mV at 30 uA

* In power-down the cascodes are off and these switches make the follower
* a diode in series with a diode-connected input device, so the input
* current still flows to avss and iin stays near its working voltage.
xpfd  iin   pdb     fold avdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS, fold sits too high for an NMOS at ss_cold
xpgd  gd    pd      drin avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage at 125 C

* ---------------------------------------------------------------------
* Held output
* ---------------------------------------------------------------------
* The held branch is opened at isum as well as at the cascode gate, so
* isum sees no held device in power-down.
xmh1  drh   gh      smh1 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to the input device
xmh2  drh   gh      smh2 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmh3  drh   gh      smh3 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmh4  drh   gh      smh4 avss sky130_fd_pr__nfet_01v8 w=16 l=3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xch   cdh   ib_mcas drh  avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to the input cascode
xhs   isum  pdb     cdh  avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 mV drop at 38 uA
xcgh  gh    avss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF, near 2.9 pF on gh with the held gates

* ---------------------------------------------------------------------
* Follower sink filter
* ---------------------------------------------------------------------
* The sink copies the 1 uA ib_mcas line at about 27 times, so the line's
* noise would reach gd 27 times larger in current. The sink's gate sits
* behind an RC of about 20 ns. The capacitor is kept small because the
* line charges it with 1 uA after a pd release. The two devices are placed
* last, so the other devices keep their mismatch draws.
xrsg  ib_mcas sink_gate avss sky130_fd_pr__res_high_po w=0.35 l=126 $ about 100 kohm at ff, 120 kohm at tt
xcsg  sink_gate avss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF

* ---------------------------------------------------------------------
* Source degeneration of the mirror units
* ---------------------------------------------------------------------
* Each unit on both sides has its own source resistor, so the pair keeps
* its common-centroid units. With about 2.5 kohm on each side, g_m R is
* near 1.6 at full scale: the held devices' channel noise that reaches
* isum during the trials falls to about half its power, and the
* held-sample noise (gh's noise times the held side's effective g_m) falls
* with it. It costs about 55 mV on gd and iin at full scale; 3 kohm
* compressed the held transfer at ss_cold. Placed last, so the other
* devices keep their mismatch draws.
xrmi1 smi1  avss avss sky130_fd_pr__res_high_po w=1 l=30 $ about 10 kohm, a quarter of the side's 2.5 kohm in each unit
xrmi2 smi2  avss avss sky130_fd_pr__res_high_po w=1 l=30
xrmi3 smi3  avss avss sky130_fd_pr__res_high_po w=1 l=30
xrmi4 smi4  avss avss sky130_fd_pr__res_high_po w=1 l=30
xrmh1 smh1  avss avss sky130_fd_pr__res_high_po w=1 l=30 $ equal to the input side
xrmh2 smh2  avss avss sky130_fd_pr__res_high_po w=1 l=30
xrmh3 smh3  avss avss sky130_fd_pr__res_high_po w=1 l=30
xrmh4 smh4  avss avss sky130_fd_pr__res_high_po w=1 l=30

* ---------------------------------------------------------------------
* Pedestal line filter
* ---------------------------------------------------------------------
* The bias block's sink (xps) and its line's diode put their noise on
* ib_ped, and xpo copies it six times into isum while the trials are
* weighed. About 3 pF to avdd, with the diode's 1/g_m of about 100 kohm,
* narrows that noise to a few hundred kHz. Both pedestals hang on the line,
* so a slow line after a release moves them together.
xcped ib_ped avdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3.2 pF

.ends dahlix_mirror
