* segrid_array ratio testbench: effective capacitor ratios from AC charge
* ============================================================================
* ratio.sp                    x16, x8 and x4 ratios of the array alone
* ============================================================================
* The summing nodes are held at VICM by voltage sources whose AC current is
* the charge that reaches them.  The input switches are closed and the
* bottom-plate short open, so each bank's bottom plates follow their own
* input; the summing-node switches are open, as in phase 2.  Driving the
* inputs and then the outputs differentially gives CS and CF of each side,
* each with its coupling from both drives, and the differential ratio is the
* closed-loop gain for an ideal amplifier.

* ---------------------------------------------------------------- supplies and levels
vvdd     vdd      0 {vdd}
vvicm    vicm     0 0.9
vvocm    vocm     0 {vdd/2}

* ---------------------------------------------------------------- switch gates
vp1      p1       0 dc 0
vp1b     p1b      0 dc {vdd}
vp1d     p1d      0 dc {vdd}
vp1db    p1db     0 dc 0
vp2      p2       0 dc 0
vp2b     p2b      0 dc {vdd}
vcfbon   cfb_on   0 dc 0
vcfbpark cfb_park 0 dc {vdd}
vcfcon   cfc_on   0 dc 0
vcfcpark cfc_park 0 dc {vdd}
vdirect  direct   0 dc {vdd}
vcross   cross    0 dc 0

* ---------------------------------------------------------------- drives
vinp     inp_src  0    dc 0 ac 0
vinn     inn_src  0    dc 0 ac 0
rinp     inp_src  inp  50
rinn     inn_src  inn  50
voutp    outp     vocm dc 0 ac 0
voutn    outn     vocm dc 0 ac 0

* ---------------------------------------------------------------- summing-node holds
vsp      sp       vicm dc 0 ac 0
vsn      sn       vicm dc 0 ac 0

xarray vdd 0 inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b
+      cfb_on cfb_park cfc_on cfc_park direct cross segrid_array

.control
set noaskquit
let freq = 1e6
op
if $sim_status <> 0
  echo "Error: operating point failed"
  quit 1
end
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"

* x16 with both range banks parked, x8 with CFB joined, x4 with CFC too
foreach gain 16 8 4
  if $gain = 8
    alter vcfbpark dc = 0
    alter vcfbon   dc = $vdd_level
  end
  if $gain = 4
    alter vcfcpark dc = 0
    alter vcfcon   dc = $vdd_level
  end

  * inputs driven
  alter @vinp[acmag]   = 0.5
  alter @vinn[acmag]   = 0.5
  alter @vinn[acphase] = 180
  alter @voutp[acmag]  = 0
  alter @voutn[acmag]  = 0
  ac lin 1 1e6 1e6
  if $sim_status <> 0
    echo "Error: x$gain analysis with the inputs driven failed"
    quit 1
  end
  let qs_p = imag(i(vsp)) / (2*pi*freq)
  let qs_n = imag(i(vsn)) / (2*pi*freq)
  set qs_p = "$&qs_p"
  set qs_n = "$&qs_n"

  * outputs driven
  alter @vinp[acmag]    = 0
  alter @vinn[acmag]    = 0
  alter @voutp[acmag]   = 0.5
  alter @voutn[acmag]   = 0.5
  alter @voutn[acphase] = 180
  ac lin 1 1e6 1e6
  if $sim_status <> 0
    echo "Error: x$gain analysis with the outputs driven failed"
    quit 1
  end
  let qs_p = $qs_p
  let qs_n = $qs_n
  let qf_p = imag(i(vsp)) / (2*pi*freq)
  let qf_n = imag(i(vsn)) / (2*pi*freq)

  * charges of a 0.5 V drive, so CS and CF are twice the charge per volt
  let ratio = -1
  let cs_p_ff = 2e15 * abs(qs_p)
  let cs_n_ff = 2e15 * abs(qs_n)
  let cf_p_ff = 2e15 * abs(qf_p)
  let cf_n_ff = 2e15 * abs(qf_n)
  let ratio = (qs_p - qs_n) / (qf_p - qf_n)
  if ratio <= 0
    echo "Error: no x$gain ratio from the charges"
    quit 1
  end
  echo "x$gain: CS $&cs_p_ff fF and $&cs_n_ff fF, CF $&cf_p_ff fF and $&cf_n_ff fF, ratio $&ratio"
  let err = 100 * (ratio / $gain - 1)
  set ratio_x$gain = "$&ratio"
  set err_x$gain = "$&err"
end

let ratio_x16 = $ratio_x16
let ratio_x8  = $ratio_x8
let ratio_x4  = $ratio_x4
let err_x16_pct = $err_x16
let err_x8_pct  = $err_x8
let err_x4_pct  = $err_x4
echo "ratio_x16 = $&ratio_x16"
echo "ratio_x8 = $&ratio_x8"
echo "ratio_x4 = $&ratio_x4"
echo "err_x16_pct = $&err_x16_pct"
echo "err_x8_pct = $&err_x8_pct"
echo "err_x4_pct = $&err_x4_pct"
.endc
.end
