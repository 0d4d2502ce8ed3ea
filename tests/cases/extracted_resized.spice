* ============================================================================
* extracted_resized.spice     small array of 6.0 um x 6.4 um units
* ============================================================================
.subckt segrid_array vdd vss inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b cfb_on cfb_park cfc_on cfc_park direct cross
X0 sp csp_bot cap_cmim l=6.4u w=6.0u
X1 sp csp_bot cap_cmim w=6.0e-6 l=6.4e-6
X2 sp csp_bot cap_cmim l=6.4u w=6.0u
X3 sp csp_bot cap_cmim w=6.0e-6 l=6.4e-6
X4 sn csn_bot cap_cmim l=6.4u w=6.0u
X5 sn csn_bot cap_cmim w=6.0e-6 l=6.4e-6
X6 sn csn_bot cap_cmim l=6.4u w=6.0u
X7 sn csn_bot cap_cmim w=6.0e-6 l=6.4e-6
X8 sp outp cap_cmim l=6.4u w=6.0u
X9 sn outn cap_cmim l=6.4u w=6.0u
X10 cfbp_top cfbp_bot cap_cmim l=6.4u w=6.0u
X11 cfbn_top cfbn_bot cap_cmim l=6.4u w=6.0u
X12 vss vss cap_cmim l=6.4u w=6.0u
X13 vss vss cap_cmim l=6.4u w=6.0u
X14 vss vss cap_cmim l=6.4u w=6.0u
X15 vss vss cap_cmim l=6.4u w=6.0u
X16 vss vss cap_cmim l=6.4u w=6.0u
X17 vss vss cap_cmim l=6.4u w=6.0u
X18 vss vss cap_cmim l=6.4u w=6.0u
X19 vss vss cap_cmim l=6.4u w=6.0u
X20 vss vss cap_cmim l=6.4u w=6.0u
X21 vss vss cap_cmim l=6.4u w=6.0u
X22 vss vss cap_cmim l=6.4u w=6.0u
X23 vss vss cap_cmim l=6.4u w=6.0u
X24 vss vss cap_cmim l=6.4u w=6.0u
X25 vss vss cap_cmim l=6.4u w=6.0u
X26 vss vss cap_cmim l=6.4u w=6.0u
X27 vss vss cap_cmim l=6.4u w=6.0u
X28 vss vss cap_cmim l=6.4u w=6.0u
X29 vss vss cap_cmim l=6.4u w=6.0u
X30 vss vss cap_cmim l=6.4u w=6.0u
X31 vss vss cap_cmim l=6.4u w=6.0u
X32 vss vss cap_cmim l=6.4u w=6.0u
X33 vss vss cap_cmim l=6.4u w=6.0u
X34 vss vss cap_cmim l=6.4u w=6.0u
X35 sp p1 vicm vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
X36 inp p1d csp_bot vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p
+ ps=4.68u w=2u l=0.45u
C0 sp vss 1.5f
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
C12 sn vss 0.7f
C13 vss sn 300a
C14 cfbp_top cfbp_bot 0.3f
C15 cfbp_top outn 60a
C16 cfbp_top csp_bot 80a
C17 outp vss 2.5E-15
C18 VSS csp_bot 3.1f
C19 inp csp_bot 4f
C20 inp vss 1.2f
C21 a_120_340# sp 15a
C22 a_120_340# vss 0.2f
.ends

