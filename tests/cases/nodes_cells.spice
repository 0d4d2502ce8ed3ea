* ============================================================================
* nodes_cells.spice           small hierarchy for the clock node names
* ============================================================================

.subckt latch vdd vss d q
xa  d   inner  vss vss  sg13_hv_nmos w=1u l=0.45u
xb  q   inner  vdd vdd  sg13_hv_pmos w=1u l=0.40u
.ends latch

.subckt segrid_clkgen vdd vss clk p1 track
xi  delay clk  vss vss  sg13_hv_nmos w=1u
+   l=0.45u $ a continued line
xl  vdd vss delay p1 latch
xc  track vss cparasitic c=10f
.ends segrid_clkgen

.subckt segrid vdd vss clk track
xclk vdd vss clk phase track segrid_clkgen
xload phase vss cparasitic c=5f
.ends segrid
