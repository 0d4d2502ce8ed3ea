* ideal capacitor array with known ratios for the ratio bench's measurement
* ============================================================================
* array.cir                   segrid_array of ideal capacitors and switches
* ============================================================================
* Each bank is one ideal capacitor.  The range banks join through switches
* that their on and park lines close, so the three ranges give CS over CFA,
* over CFA and CFB, and over all three.  cross_p couples sp to outn, the
* other side's output.  The test replaces the values.

.param vdd = 3.3
.param cs_p = 1.6p cs_n = 1.6p cfa_p = 0.1p cfa_n = 0.1p
.param cfb_p = 0.1p cfb_n = 0.1p cfc_p = 0.2p cfc_n = 0.2p cross_p = 1a

.subckt segrid_array vdd vss inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b
+ cfb_on cfb_park cfc_on cfc_park direct cross
csp    inp      sp       {cs_p}
csn    inn      sn       {cs_n}
cfap   outp     sp       {cfa_p}
cfan   outn     sn       {cfa_n}
ccross outn     sp       {cross_p}
cfbp   cfbp_bot cfbp_top {cfb_p}
cfbn   cfbn_bot cfbn_top {cfb_n}
cfcp   cfcp_bot cfcp_top {cfc_p}
cfcn   cfcn_bot cfcn_top {cfc_n}
xbtp   sp       cfbp_top cfb_on   range_switch
xbbp   outp     cfbp_bot cfb_on   range_switch
xbtn   sn       cfbn_top cfb_on   range_switch
xbbn   outn     cfbn_bot cfb_on   range_switch
xbptp  vicm     cfbp_top cfb_park range_switch
xbpbp  vocm     cfbp_bot cfb_park range_switch
xbptn  vicm     cfbn_top cfb_park range_switch
xbpbn  vocm     cfbn_bot cfb_park range_switch
xctp   sp       cfcp_top cfc_on   range_switch
xcbp   outp     cfcp_bot cfc_on   range_switch
xctn   sn       cfcn_top cfc_on   range_switch
xcbn   outn     cfcn_bot cfc_on   range_switch
xcptp  vicm     cfcp_top cfc_park range_switch
xcpbp  vocm     cfcp_bot cfc_park range_switch
xcptn  vicm     cfcn_top cfc_park range_switch
xcpbn  vocm     cfcn_bot cfc_park range_switch
.ends segrid_array

* An sw switch stayed open in .ac here after its line had been raised by
* alter, so each switch is a conductance of 1 S or 1 fS set by its line.
.subckt range_switch a b line
bswitch a b i = v(a, b) * (v(line) > 1.65 ? 1 : 1e-15)
.ends range_switch
