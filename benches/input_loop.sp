dahlix_mirror input loop gain by double injection
************************************************************************
* input_loop.sp  phase margin of the input diode loop
************************************************************************
.option num_threads=1

* ---------------------------------------------------------------------
* Supplies, bias lines and logic
* ---------------------------------------------------------------------
vavdd  avdd  0     {vdd}
iped   ib_ped 0    1u
imcas  0     ib_mcas 1u
vtrack trk   0     {vdd}
rtrack trk   track 1k
vpd    pdin  0     0
rpd    pdin  pd    1k

* ---------------------------------------------------------------------
* Input source
* ---------------------------------------------------------------------
iinput 0 iin 0
rsrc   iin 0 100meg
csrc   iin 0 2p

* ---------------------------------------------------------------------
* Blocks and loop break
* ---------------------------------------------------------------------
* The loop is broken between iin and the follower's gate (xdut.fg). The
* mirror's own tie between them is opened below, and vinj (a short in DC)
* takes its place. The internal net is reached by its flattened name.
xdut   avdd 0 iin gd gh isum pd ib_ped ib_mcas dahlix_mirror
xtrack avdd 0 gd gh track dahlix_track_switch
vinj   xdut.fg iin   dc 0 ac 0
iinj   0     xdut.fg dc 0 ac 0

* ---------------------------------------------------------------------
* isum held at balance
* ---------------------------------------------------------------------
xref   vref  vref  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref   vref  0     1u
eisum  isum  0     vref 0 1

.control
set num_threads=1
alter @r.xdut.rtie[resistance] = 1e15

* margins are printed by input current in uA
set worst = 1000
foreach microamps 0 4 8 16
  let level = $microamps * 1e-6
  alter iinput dc = $&level

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 10g
  set vplot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 10g

  * Middlebrook combination of the two return ratios
  let tv = -{$vplot}.v(iin) / {$vplot}.v(xdut.fg)
  let ti = i(vinj) / (1 - i(vinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  meas ac unity when gain_db = 0
  meas ac phase_unity find phase_deg at = unity
  let margin = 180 + phase_unity
  if margin < $worst
    set worst = "$&margin"
  end
  set margin_value = "$&margin"
  echo "phase_margin_deg_at_$microamps = $margin_value"
end
echo "phase_margin_deg = $worst"
.endc
.end
