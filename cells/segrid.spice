* ============================================================================
* segrid.spice                x4/x8/x16 switched-capacitor PGA, top cell
* ============================================================================

.subckt segrid vdd vss inp inn outp outn clk gain1 gain0 chop iref track trackb

* ---------------------------------------------------------------- blocks
xbias  vdd vss iref vbp vbpc vbn vbnc vbcm vicm vocm vfold segrid_bias
xclk   vdd vss clk gain1 gain0 chop p1 p1b p1d p1db p2 p2b
+      cfb_on cfb_park cfc_on cfc_park direct cross track trackb segrid_clkgen
xarray vdd vss inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b
+      cfb_on cfb_park cfc_on cfc_park direct cross segrid_array

* The summing node SP takes the samples of INP and closes the loop through
* the OTA's inverting input, so the OTA sees SN on inp and SP on inn.
xota   vdd vss sn sp outp outn cmfb vbp vbpc vbn foldp foldn gatep gaten segrid_ota
xboostp vdd vss foldp vfold gatep vbp segrid_booster
xboostn vdd vss foldn vfold gaten vbp segrid_booster
xcmfb  vdd vss outp outn cmfb vocm vbcm p1 p1b p2 p2b segrid_cmfb

* ---------------------------------------------------------------- wire loads
* Routes between the blocks, which are drawn and extracted one by one and
* placed side by side, estimated from the floorplan with the OTA beside the
* array and the CMFB beside the OTA.  The benches of the amplification loop
* (amplify.inc) repeat them.
xw_sn    sn    vss cparasitic c=4f
xw_sp    sp    vss cparasitic c=4f
xw_outp  outp  vss cparasitic c=15f
xw_outn  outn  vss cparasitic c=15f
xw_cmfb  cmfb  vss cparasitic c=5f

.ends segrid
