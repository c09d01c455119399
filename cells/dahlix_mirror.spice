************************************************************************
* dahlix_mirror.spice  wide-swing input mirror and held output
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
* Every branch is a self-cascode. The lower units (4/4, one in the diode,
* six in each pedestal) set the current, and the wide upper devices hold
* their drains at the same voltage, so iin and isum can sit apart.
xpdl  pdm    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 10, 16 um2 keeps the line fast
xpdu  pdd    ib_ped pdm  avdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x the unit's W/L

xpi1  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six units, I_p = 6 uA for tau
xpi2  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi3  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi4  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi5  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi6  pim    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpiu  pid    ib_ped pim  avdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8x the units' W/L

xpo1  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched copy of the six
xpo2  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo4  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo5  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo6  pom    ib_ped avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
xcu   ib_mcas pdb     avdd  avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, it leaks into ib_mcas

* ---------------------------------------------------------------------
* Input side
* ---------------------------------------------------------------------
rtie  iin   gd      sky130_fd_pr__res_generic_m1 w=1 l=2 $ metal tie, joins the two ports
xci   iin   ib_mcas drin avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.1 V saturation at 38 uA
xmi   drin  gd      avss avss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 20 at I_p for the tracking pole

* ---------------------------------------------------------------------
* Held output
* ---------------------------------------------------------------------
* ib_mcas rises to avdd in power-down, so the held branch is opened at
* isum instead of at the cascode gate.
xmh   drh   gh      avss avss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal to the input device
xch   cdh   ib_mcas drh  avss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to the input cascode
xhs   isum  pdb     cdh  avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 mV drop at 38 uA
xcgh  gh    avss    sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, 0.5 pF on gh with the gate

.ends dahlix_mirror
