***************************************************************************
* dahlix_core.spice  analog core of the converter
***************************************************************************

.subckt dahlix_core avdd avss iin iref clk pd track boost b7 b6 b5 b4 b3 b2 b1 b0 cmp

Xbias   avdd avss iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias
Xmirror avdd avss iin gd gh isum pd ib_ped ib_mcas dahlix_mirror
Xswitch avdd avss gd gh track dahlix_track_switch
Xladder avdd avss isum vgp ib_lcas pd boost b7 b6 b5 b4 b3 b2 b1 b0 dahlix_ladder
Xcmp    avdd avss isum clk pd cmp ib_cmp dahlix_comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* About 0.1 fF per um of metal 2 at minimum width, with the run lengths of
* the planned floorplan: input path and comparator beside the ladder, bias
* along one edge. The ladder is drawn, so its own wiring comes from its
* extraction, and only the routes between blocks are estimated here.
Cw_isum   isum   avss 25f
Cw_vgp    vgp    avss 10f
Cw_gd     gd     avss 4f
Cw_gh     gh     avss 4f
Cw_iin    iin    avss 10f
Cw_iref   iref   avss 10f
Cw_ped    ib_ped  avss 12f
Cw_mcas   ib_mcas avss 12f
Cw_cmpb   ib_cmp  avss 12f
Cw_lcas   ib_lcas avss 12f
Cw_clk    clk    avss 15f
Cw_pd     pd     avss 20f
Cw_track  track  avss 8f
Cw_boost  boost  avss 12f
Cw_cmp    cmp    avss 8f
Cw_b7     b7     avss 12f
Cw_b6     b6     avss 12f
Cw_b5     b5     avss 12f
Cw_b4     b4     avss 12f
Cw_b3     b3     avss 12f
Cw_b2     b2     avss 12f
Cw_b1     b1     avss 12f
Cw_b0     b0     avss 12f

.ends dahlix_core
