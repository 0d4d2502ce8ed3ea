* ============================================================================
* extracted_width.spice       a unit width that does not parse
* ============================================================================
.subckt segrid_array vdd vss inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b cfb_on cfb_park cfc_on cfc_park direct cross
X0 sp csp_bot cap_cmim l=6.4u w=6.4u
C0 sp vss 1.5f
X1 sp csp_bot cap_cmim l=6.4u w=6.4x
C2 sn vss 1.5f
.ends
