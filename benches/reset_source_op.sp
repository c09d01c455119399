dahlix_comparator reset source operating point
******************************************************************************
* reset_source_op.sp  regions of the comparator's reset source devices
******************************************************************************

* ----------------------------------------------------------------------------
* supplies, bias and clock
* ----------------------------------------------------------------------------
* The clock is held high, so the latch is in reset and the pulse that joins
* the source to isum is over. isum sits at balance plus the half-LSB sink.
vavdd  avdd  0  {vdd}
vbias  vb    0  {vdd}
ibias  vb    ib_cmp  1u
vclk   clk   0  {vdd}
vpd    pd    0  0

iheld  isum  0  dc 0
xc avdd 0 isum clk pd cmp ib_cmp dahlix_comparator

.option num_threads=1
.control
set num_threads=1

* ----------------------------------------------------------------------------
* devices of the source
* ----------------------------------------------------------------------------
* Instance names inside the comparator, by kind. The switches to isum are
* open with the clock high and are left out.
set pdevices = ( xpcp xprep0 xprep1 xprep2 xprep3 xprep4 )
set ndevices = ( xnrd xnrs0 xnrs1 xnrs2 xnrs3 xnrs4 xnrs5 xnrs6 xnrs7 xnrs8 xnrs9 )

op

* ----------------------------------------------------------------------------
* region of each device
* ----------------------------------------------------------------------------
* Magnitudes are compared, so both kinds read alike. A device below its
* threshold is counted as subthreshold whatever its vds.
let saturated = 0
let triode = 0
let subthreshold = 0
let pass = 0
while pass lt 2
  if pass eq 0
    set model = msky130_fd_pr__pfet_01v8
    set devices = ( $pdevices )
  else
    set model = msky130_fd_pr__nfet_01v8
    set devices = ( $ndevices )
  end
  foreach device $devices
    let vgs = abs(@m.xc.{$device}.{$model}[vgs])
    let vth = abs(@m.xc.{$device}.{$model}[vth])
    let vds = abs(@m.xc.{$device}.{$model}[vds])
    let vdsat = abs(@m.xc.{$device}.{$model}[vdsat])
    let id = abs(@m.xc.{$device}.{$model}[id]) * 1e6
    if vgs lt vth
      set region = subthreshold
      let subthreshold = subthreshold + 1
    else
      if vds ge vdsat
        set region = saturation
        let saturated = saturated + 1
      else
        set region = triode
        let triode = triode + 1
      end
    end
    echo "device $device: vgs $&vgs V, vth $&vth V, vds $&vds V, vdsat $&vdsat V, id $&id uA, $region"
  end
  let pass = pass + 1
end

echo "devices_saturated = $&saturated"
echo "devices_triode = $&triode"
echo "devices_subthreshold = $&subthreshold"
.endc

.end
