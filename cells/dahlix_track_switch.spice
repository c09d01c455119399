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
* Both devices sit in the follower's p-well inside a deep n-well, body on
* gd, so the switch loses no threshold to body effect at full scale.
xsw  gd gate  gh gd   sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for the threshold at ss_cold, W 1 keeps C_gh partly off the loop
xdm  gh dgate gh gd   sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half width

.ends dahlix_track_switch
