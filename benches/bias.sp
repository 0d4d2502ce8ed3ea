* segrid bias testbench: amplify-phase operating point at x16
* ============================================================================
* bias.sp                     node levels, currents and margins at x16
* ============================================================================
* PSP reports vds, vdss, vgs and vth of a pmos in its own polarity, so a
* saturated device of either type has a positive margin.  A device whose
* drain and source swap reads negative.

.param write_spectra = 0
.param write_loop = 0
.param range_x4 = 0
.param cm_offset = 0
.include benches/amplify.inc

.control
set noaskquit

* ---------------------------------------------------------------- operating point
alter vservo dc = 1
op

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

* ---------------------------------------------------------------- devices by block and type
* xncset and xpcset are triode by design and carry no margin.  segrid_cmfb
* holds only switches.  One device stands for each branch current, and the
* output branches are read at their pmos sources.
let margin_least = 1e6
set device_least = none
foreach group 1 2 3 4 5 6
  if $group = 1
    set block = xota
    set type = pmos
    set saturated = ( xtail xinp xinn xpcasp xpcasn xsrcp xsrcn )
    set branches = ( xtail xinp xinn xsrcp xsrcn )
  end
  if $group = 2
    set block = xota
    set type = nmos
    set saturated = ( xsinkp xsinkn xcmfbp xcmfbn xncasp xncasn )
    set branches = ( xsinkp xsinkn xcmfbp xcmfbn )
  end
  if $group = 3
    set block = xbias
    set type = nmos
    set saturated = ( xref xpcopy xpcopyc xacopy xncrep xpcfeed xicdiode )
    set branches = ( xref xpcfeed )
  end
  if $group = 4
    set block = xbias
    set type = pmos
    set saturated = ( xpdiode xadiode xncfeed xpcrep xicfeed )
    set branches = ( xpdiode xadiode xncfeed xicfeed )
  end
  if $group = 5
    set block = xboostp
    set type = pmos
    set saturated = ( xtail xsense xfold )
    set branches = ( xtail )
  end
  if $group = 6
    set block = xboostp
    set type = nmos
    set saturated = ( xdiode xmirror )
    set branches = ( )
  end

  * ------------------------------------------------------------ branch currents
  foreach device $branches
    let current = 1e6*@n.{$block}.{$device}.nsg13_hv_{$type}[ids]
    echo "i_{$block}_{$device}_ua = $&current"
  end

  * ------------------------------------------------------------ saturation margins
  foreach device $saturated
    let margin = 1000*(@n.{$block}.{$device}.nsg13_hv_{$type}[vds] - @n.{$block}.{$device}.nsg13_hv_{$type}[vdss])
    let overdrive = 1000*(@n.{$block}.{$device}.nsg13_hv_{$type}[vgs] - @n.{$block}.{$device}.nsg13_hv_{$type}[vth])
    echo "margin_{$block}_{$device}_mv = $&margin"
    echo "overdrive_{$block}_{$device}_mv = $&overdrive"
    if margin < margin_least
      let margin_least = margin
      set device_least = "{$block}.{$device}"
    end
  end
end

* ---------------------------------------------------------------- divider and supply
let current = 1e6*abs(@n.xbias.xrtop.nr1[ibody])
echo "i_xbias_xrtop_ua = $&current"
let current = -1e6*i(vvdd)
echo "i_supply_ua = $&current"

* ---------------------------------------------------------------- least margin
echo "margin_least_mv = $&margin_least"
echo "least margin at $device_least"
.endc
.end
