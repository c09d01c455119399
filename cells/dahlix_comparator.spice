******************************************************************************
* dahlix_comparator.spice  diode-input current comparator with SR latch
******************************************************************************

.subckt dahlix_comparator avdd avss isum clk pd cmp ib_cmp

* ----------------------------------------------------------------------------
* bias diode and sinks, units of I_b/32
* ----------------------------------------------------------------------------
xnbias0   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit, weak inversion, 4 um2 for 6 % unit matching
xnbias1   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias2   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias3   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias4   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias5   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias6   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias7   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias8   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias9   ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias10  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias11  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias12  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias13  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias14  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias15  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias16  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias17  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias18  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias19  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias20  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias21  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias22  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias23  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias24  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias25  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias26  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias27  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias28  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias29  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias30  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias31  ib_cmp ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpd      ib_cmp pd     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ cuts every sink

* isum sink is I_b plus half an LSB
xnsum0    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum1    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum2    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum3    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum4    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum5    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum6    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum7    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum8    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum9    isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum10   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum11   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum12   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum13   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum14   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum15   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum16   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum17   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum18   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum19   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum20   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum21   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum22   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum23   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum24   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum25   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum26   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum27   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum28   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum29   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum30   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum31   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsum32   isum   ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

xnref0    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref1    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref2    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref3    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref4    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref5    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref6    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref7    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref8    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref9    ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref10   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref11   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref12   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref13   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref14   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref15   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref16   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref17   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref18   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref19   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref20   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref21   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref22   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref23   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref24   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref25   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref26   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref27   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref28   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref29   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref30   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnref31   ref    ib_cmp avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* diode inputs and mirrors to the latch
* ----------------------------------------------------------------------------
xpdi      isum   isum   avdd   avdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ gm/ID 16, L 1 so C_isum / g_m stays near 11 ns
xpma      a      isum   avdd   avdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpdr      ref    ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ equal to the isum diode, carries I_b alone
xpmb      b      ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* reset source for isum, a replica of the diode at 20 times its width
* ----------------------------------------------------------------------------
* rep sits at ref's voltage with 20 times its g_m and no input pair. It sinks
* up to 20 I_b and sources freely, and ref sees only static gates.
xpcp      nrd    ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 2 I_b copy of ref
xnrd      nrd    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ same device as each sink, so narrow width cancels
xnrs0     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 2 I_b each
xnrs1     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs2     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs3     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs4     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs5     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs6     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs7     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs8     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrs9     rep    nrd    avss   avss  sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnrpd     nrd    pd     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ replica off
xprep0    rep    rep    avdd   avdd  sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6  $ density of xpdi
xprep1    rep    rep    avdd   avdd  sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xprep2    rep    rep    avdd   avdd  sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xprep3    rep    rep    avdd   avdd  sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6
xprep4    rep    rep    avdd   avdd  sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.6 ps=64.6

* isum to rep from the decision to the end of the next reset pulse
* Rejections lift isum by up to 0.3 V, which rep can only take back at 20 I_b,
* so isum is returned as soon as the latch has decided. The new trial then
* settles free from the end of the pulse to the latch release.
xnsw      isum   rs     rep    avss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kohm, about 1 fC into isum
xpsw      isum   rs_n   rep    avdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conducts where isum is high, at ff_hot

* ----------------------------------------------------------------------------
* latch and reset to vcm
* ----------------------------------------------------------------------------
xnla      a      b      avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch pair, 2 um2 for speed
xnlb      b      a      avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A and B are shorted as well, because at ss_cold the body effect leaves the
* switches to vcm too weak to stop the pair holding its last state.
xnrab     a      rst    b      avss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wide for ss_cold
xnra      a      rst    vcm    avss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrb      b      rst    vcm    avss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vcm replica at the latch current
xpvc      vcm    ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ I_b, as each latch side
xnvc      vcm    vcm    avss   avss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* detectors on the falling node
* ----------------------------------------------------------------------------
* Each detector copies the latch device at half width against a quarter of I_b, so its
* threshold follows vcm over the corners and it draws nothing after the decision.
xnda      ya     b      avss   avss  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndb      yb     a      avss   avss  sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpda      ya     ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ I_b/4 load
xpdb      yb     ref    avdd   avdd  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnya      ya     rst    avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnyb      yb     rst    avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* output inverters and SR latch
* ----------------------------------------------------------------------------
xisan     sa_n   ya     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisap     sa_n   ya     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xisbn     sb_n   yb     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisbp     sb_n   yb     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgqn1     q      sa_n   nq     avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqn2     nq     qb     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqp1     q      sa_n   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqp2     q      qb     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqbn1    qb     sb_n   nqb    avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqbn2    nqb    q      avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqbp1    qb     sb_n   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgqbp2    qb     q      avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xion      cmp    qb     avss   avss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiop      cmp    qb     avdd   avdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* clock, latch reset and isum reset pulse
* ----------------------------------------------------------------------------
xgrsn1    rst_n  clk    avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgrsn2    rst_n  pd     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgrsp1    rst_n  clk    nrs    avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgrsp2    nrs    pd     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xirsn     rst    rst_n  avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirsp     rst    rst_n  avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Two long inverters set the reset pulse on isum. It ends 6 to 10 ns after
* the rising edge, 4 ns or more after the bits switch, so that rep takes back
* their charge and the old trial's excess before isum is let go.
xid1n     d1     rst    avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xid1p     d1     rst    avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xid2n     d2     d1     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xid2p     d2     d1     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgeqn1    eq     rst_n  avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgeqn2    eq     d2     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgeqp1    eq     rst_n  neqp   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgeqp2    neqp   d2     avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset switch on from the decision, or through the pulse
xgdn1     done   sa_n   ndn    avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdn2     ndn    sb_n   avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdp1     done   sa_n   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgdp2     done   sb_n   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgrn1     rs_n   eq     avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgrn2     rs_n   done   avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgrp1     rs_n   eq     nrsp   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgrp2     nrsp   done   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xirn      rs     rs_n   avss   avss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xirp      rs     rs_n   avdd   avdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends dahlix_comparator
