dahlix_mirror and dahlix_track_switch terms of the converter model
************************************************************************
* model_input.sp  input pole, held transfer, residue and held noise
************************************************************************
* The model bench adds the corner's header and the cells ahead of this
* text, and writes model_input_levels.spice with the input's frames.
.option num_threads=1 method=gear reltol=1e-4
* KLU gives wrong results in .noise, so the sparse solver is set here.
.options sparse

* ---------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------
* The bias block is simulated here, and not replaced by its line
* currents as in the other decks, so that its noise reaches gh.
vavdd  avdd  0     {vdd}
vload  aload 0     {vdd}
iref   0     iref  1u
rref   iref  0     100meg
cref   iref  0     1p
vpd    pd    0     0
vboost boost 0     0
xbias  avdd 0 iref pd boost ib_ped ib_mcas ib_cmp ib_lcas vgp dahlix_bias

* Lines of the other blocks end in diodes, as in the bias block's bench
xlcmp  ib_cmp  ib_cmp  0      0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xllcas ib_lcas ib_lcas aload  aload sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvgp  vgp     vgp     aload  aload sky130_fd_pr__pfet_01v8 w=26.88 l=18 nf=64 ad=7.8 as=7.8 pd=91 ps=91

* ---------------------------------------------------------------------
* Track drive
* ---------------------------------------------------------------------
* The switch is closed for the first 100 ns of every 500 ns frame, and
* opens at 100 ns as at the converter's cycle 2.
vtrack trk   0     pulse({vdd} 0 100n 0.5n 0.5n 399.5n 500n)
rtrack trk   track 1k

* ---------------------------------------------------------------------
* Input source
* ---------------------------------------------------------------------
* ilevels is the schedule of 44 frames, zero at the operating point.
iinput 0 iin dc 0 ac 1
.include model_input_levels.spice
rsrc   iin 0 100meg
csrc   iin 0 2p

* ---------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------
xdut   avdd 0 iin gd gh isum pd ib_ped ib_mcas dahlix_mirror
xtrack avdd 0 gd gh track dahlix_track_switch

* ---------------------------------------------------------------------
* isum held at balance
* ---------------------------------------------------------------------
* A replica of the comparator's input diode at 1 uA sets the voltage of
* isum at balance, and an ideal follower holds it there.
vbal   bal_supply 0 {vdd}
xbal   balance balance bal_supply bal_supply sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibal   balance 0 1u
eisum  isum  0     balance 0 1

.control
set num_threads=1

* ---------------------------------------------------------------------
* Pedestals at zero input
* ---------------------------------------------------------------------
op
let ped_in = @m.xdut.xpiu.msky130_fd_pr__pfet_01v8[id]
let ped_out = @m.xdut.xpou.msky130_fd_pr__pfet_01v8[id]
echo "pedestal_in = $&ped_in"
echo "pedestal_out = $&ped_out"

* ---------------------------------------------------------------------
* Pole, input voltage and held noise at five currents
* ---------------------------------------------------------------------
* The held current's response to the bench source gives the pole as its
* -3 dB frequency. The switch is closed, so the noise on gh when it opens
* is the integral of v(gh)'s output noise, turned into a current by the
* held side's transconductance. Devices are silent in transient, so this is an
* estimate from .noise. Names end in the level's index, 4 uA apart.
* The operating point of each .noise run is kept in the devices, so gh's
* tracked value (which the trial noise deck holds; the held unit's source
* sits above avss on its resistor) and the input voltage (from the
* source's 100 Mohm) are read after it without another one. The held
* side's transconductance from gh comes from the ac run at 10 kHz.
foreach index 0 1 2 3 4
  let level = $index * 4e-6
  alter iinput dc = $&level
  noise v(gh) iinput dec 20 1k 10g
  let gh_noise = onoise_total
  set gh_noise_v = "$&gh_noise"
  let vin = @rsrc[i] * 100e6
  let gate = @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[vbs]
  echo "input_v_$index = $&vin"
  echo "held_gate_v_$index = $&gate"

  ac dec 20 10k 10g
  let gain = abs(i(eisum)) / abs(i(eisum)[0])
  let corner_hz = 0
  meas ac corner_hz when gain = 0.70711 fall = 1
  * the held side's transconductance from gh, with its degeneration
  let held_gm = abs(i(eisum)[0]) / abs(v(gh)[0])
  let held_noise = $gh_noise_v * held_gm
  echo "held_noise_estimate_$index = $&held_noise"
  echo "corner_hz_$index = $&corner_hz"
end
alter iinput dc = 0

* ---------------------------------------------------------------------
* Frames
* ---------------------------------------------------------------------
* A 1 ns grid, so the model bench reads each frame's held current at
* its own time. The step is capped at 1 ns: against a 0.5 ns cap the
* held currents move by less than 0.004 LSB and the residues by less
* than 5 % (tt, sample 1), in half the time; a 2 ns cap moves the
* residues by 18 %.
save i(eisum)
tran 1n 22u 0 1n
let held = -i(eisum)
linearize held
wrdata model_input_held.txt held
.endc
.end
