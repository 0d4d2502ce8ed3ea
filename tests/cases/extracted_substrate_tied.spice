* ============================================================================
* extracted_substrate_tied.spice small array with vss written as sub!
* ============================================================================
.subckt segrid_array vdd sub! inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b cfb_on cfb_park cfc_on cfc_park direct cross
X0 sp csp_bot cap_cmim l=6.4u w=6.4u
X1 sp csp_bot cap_cmim w=6.4e-6 l=6.4e-6
X2 sp csp_bot cap_cmim l=6.4u w=6.4u
X3 sp csp_bot cap_cmim w=6.4e-6 l=6.4e-6
X4 sn csn_bot cap_cmim l=6.4u w=6.4u
X5 sn csn_bot cap_cmim w=6.4e-6 l=6.4e-6
X6 sn csn_bot cap_cmim l=6.4u w=6.4u
X7 sn csn_bot cap_cmim w=6.4e-6 l=6.4e-6
X8 sp outp cap_cmim l=6.4u w=6.4u
X9 sn outn cap_cmim l=6.4u w=6.4u
X10 cfbp_top cfbp_bot cap_cmim l=6.4u w=6.4u
X11 cfbn_top cfbn_bot cap_cmim l=6.4u w=6.4u
X12 sub! sub! cap_cmim l=6.4u w=6.4u
X13 sub! sub! cap_cmim l=6.4u w=6.4u
X14 sub! sub! cap_cmim l=6.4u w=6.4u
X15 sub! sub! cap_cmim l=6.4u w=6.4u
X16 sub! sub! cap_cmim l=6.4u w=6.4u
X17 sub! sub! cap_cmim l=6.4u w=6.4u
X18 sub! sub! cap_cmim l=6.4u w=6.4u
X19 sub! sub! cap_cmim l=6.4u w=6.4u
X20 sub! sub! cap_cmim l=6.4u w=6.4u
X21 sub! sub! cap_cmim l=6.4u w=6.4u
X22 sub! sub! cap_cmim l=6.4u w=6.4u
X23 sub! sub! cap_cmim l=6.4u w=6.4u
X24 sub! sub! cap_cmim l=6.4u w=6.4u
X25 sub! sub! cap_cmim l=6.4u w=6.4u
X26 sub! sub! cap_cmim l=6.4u w=6.4u
X27 sub! sub! cap_cmim l=6.4u w=6.4u
X28 sub! sub! cap_cmim l=6.4u w=6.4u
X29 sub! sub! cap_cmim l=6.4u w=6.4u
X30 sub! sub! cap_cmim l=6.4u w=6.4u
X31 sub! sub! cap_cmim l=6.4u w=6.4u
X32 sub! sub! cap_cmim l=6.4u w=6.4u
X33 sub! sub! cap_cmim l=6.4u w=6.4u
X34 sub! sub! cap_cmim l=6.4u w=6.4u
X35 sp p1 vicm sub! sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
X36 inp p1d csp_bot sub! sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p
+ ps=4.68u w=2u l=0.45u
C0 sp sub! 1.5f
C1 sp csp_bot 0.2e-15
C2 csp_bot sp 350a
C3 sp outp 120a
C4 sp outn 40a
C5 sp csn_bot 0.09f
C6 sp cfbp_bot 25a
C7 p1 sp 8a
C8 sn csn_bot 0.45f
C9 sn outn 0.15f
C10 sn outp 30a
C11 sn csp_bot 70a
C12 sn sub! 0.7f
C13 sub! sn 300a
C14 cfbp_top cfbp_bot 0.3f
C15 cfbp_top outn 60a
C16 cfbp_top csp_bot 80a
C17 outp sub! 2.5E-15
C18 sub! csp_bot 3.1f
C19 inp csp_bot 4f
C20 inp sub! 1.2f
C21 a_120_340# sp 15a
C22 a_120_340# sub! 0.2f
C23 sp sub! 0.9f
.ends

