************************************************************************
* dahlix_track_switch.spice  track switch with antiphase dummy
************************************************************************

.subckt dahlix_track_switch avdd avss gd gh track

* ---------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------
* The dummy is driven one stage after the switch, so it turns on only
* once the switch has opened.
xi1p trackb track  avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trackb track  avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p gate   trackb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n gate   trackb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p dgate  gate   avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n dgate  gate   avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------
* Switch and dummy
* ---------------------------------------------------------------------
xsw  gd gate  gh avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm  gh dgate gh avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half width

.ends dahlix_track_switch
