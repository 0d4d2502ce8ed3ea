* segrid bias testbench: amplify-phase operating point at x16
* ============================================================================
* bias.sp                     node levels, currents and margins at x16
* ============================================================================
* PSP reports vds, vdss, vgs and vth of a pmos in its own polarity, so a
* saturated device of either type has a positive margin.

.param write_spectra = 0
.param write_loop = 0
.param gain_range = 16
.param cm_offset = 0
.include benches/amplify.inc

.control
set noaskquit

* ---------------------------------------------------------------- operating point
alter vservo dc = 1
op
if $sim_status <> 0
  echo "Error: operating point failed"
  quit 1
end

* ---------------------------------------------------------------- node levels
foreach node vbp vbpc vbn vbnc vbcm vicm vocm vfold cmfb foldp foldn gatep gaten outp outn
  let level = v({$node})
  echo "v_{$node} = $&level"
end
foreach node tail srcp srcn
  let level = v(xota.{$node})
  echo "v_xota_{$node} = $&level"
end
foreach node pcopy vbpa pfold
  let level = v(xbias.{$node})
  echo "v_xbias_{$node} = $&level"
end

* ---------------------------------------------------------------- devices
* benches/device_op.py names each device by its schematic and prints the
* branch currents and saturation margins.
show all : ids vds vdss vgs vth

* ---------------------------------------------------------------- divider and supply
let current = 1e6*abs(@n.xbias.xrtop.nr1[ibody])
echo "i_xbias_xrtop_ua = $&current"
let current = -1e6*i(vvdd)
echo "i_supply_ua = $&current"

.endc
.end
