dahlix_ladder bit weights at the converter's operating point
************************************************************************
* ladder_weights.sp  bit weights of the drawn ladder, and its DNL
************************************************************************
.option num_threads=1

* ---------------------------------------------------------------------
* Supply and bias lines, as the bias block feeds them
* ---------------------------------------------------------------------
vdd   avdd 0 {vdd}
imast vgp 0 4u
ilcas ib_lcas 0 1u

* ---------------------------------------------------------------------
* isum held at the comparator's balance voltage
* ---------------------------------------------------------------------
* A replica of the comparator's input diode at 1 uA, on its own supply so
* that avdd carries the ladder alone, and the other blocks' load on isum
vbal  bal_supply 0 {vdd}
xbal  balance balance bal_supply bal_supply sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibal  balance 0 1u
ehold hold 0 balance 0 1
vsum  isum hold 0
cisum isum 0 150f

* ---------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------
* Each input follows a 0 or 1 control source, scaled to the supply.
vpd   pd 0 0
vboost boost 0 0
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
eb7 b7 0 c7 0 {vdd}
eb6 b6 0 c6 0 {vdd}
eb5 b5 0 c5 0 {vdd}
eb4 b4 0 c4 0 {vdd}
eb3 b3 0 c3 0 {vdd}
eb2 b2 0 c2 0 {vdd}
eb1 b1 0 c1 0 {vdd}
eb0 b0 0 c0 0 {vdd}

xdut avdd 0 isum vgp ib_lcas pd boost b7 b6 b5 b4 b3 b2 b1 b0 dahlix_ladder

.control
set num_threads=1

* ---------------------------------------------------------------------
* No bit, then each bit alone
* ---------------------------------------------------------------------
* Each op makes a new plot, so the idle current is carried in a variable.
op
let value = i(vsum)
set idle = "$&value"
let idle_lsb = value / 62.5e-9
let isum_v = v(isum)
let vgp_v = v(vgp)
echo "idle_lsb = $&idle_lsb"
echo "isum_v = $&isum_v"
echo "vgp_v = $&vgp_v"
foreach bit 0 1 2 3 4 5 6 7
  alter vc$bit dc = 1
  op
  let weight = (i(vsum) - $idle) / 62.5e-9
  echo "weight$bit = $&weight"
  alter vc$bit dc = 0
end
.endc
.end
