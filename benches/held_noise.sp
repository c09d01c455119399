dahlix_mirror held-sample noise estimate from .noise of the tracking loop
************************************************************************
* held_noise.sp  held-sample noise, estimate from .noise
************************************************************************
.option num_threads=1
* KLU gives wrong results in .noise, so the sparse solver is set here.
.options sparse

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
iinput 0 iin dc 0 ac 1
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
xref   vref  vref  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref   vref  0     1u
eisum  isum  0     vref 0 1

.control
set num_threads=1

* The track switch is closed, so the noise on gh when it opens is the
* integral of the output noise of v(gh) over the band. Devices are silent
* in transient, so this is an estimate from .noise, and the held side's
* transconductance from gh (ac run at 10 kHz) turns it into a current.

* A -1 dBFS sine (8 uA + 7.13 uA sin) sampled at eight equal phases needs
* five input levels, with weights 1 2 2 2 1 in eighths. Full scale is
* printed beside it. Names end in the input current in nA.
set results = ( )
foreach level 0.87e-6 2.96e-6 8e-6 13.04e-6 15.13e-6 16e-6
  alter iinput dc = $level
  ac lin 1 10k 10k
  * the held side's transconductance from gh, with its degeneration
  let held_gm = abs(i(eisum)) / abs(v(gh))
  set transconductance = "$&held_gm"
  noise v(gh) iinput dec 20 1k 10g
  let noise_lsb = onoise_total * $transconductance / 62.5e-9
  let noise_uv = onoise_total * 1e6
  let nanoamps = $level * 1e9
  set results = ( $results "$&noise_lsb" )
  echo "held_noise_lsb_estimate_at_$&nanoamps = $&noise_lsb"
  echo "held_noise_uv_estimate_at_$&nanoamps = $&noise_uv"
end

let sine_rms = sqrt(($results[1]^2 + 2 * $results[2]^2 + 2 * $results[3]^2 + 2 * $results[4]^2 + $results[5]^2) / 8)
echo "held_noise_lsb_estimate = $&sine_rms"
echo "held_noise_fs_lsb_estimate = $results[6]"
.endc
.end
