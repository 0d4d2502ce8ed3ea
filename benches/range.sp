* segrid range-change testbench: range and chop edges, ADC track window
* ============================================================================
* range.sp                    range and chop edges against P1, every change
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc
.include benches/clkgen_nodes.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
* The range walks x16, x8, x4, x16, x4, x8, x16 over periods 0 to 6, which
* makes each of the six changes once.  GAIN1 and GAIN0 move at the start of
* phase 1 and act from P1 of the next period.  x16 is 10 in periods 0 and 6
* and 11 in period 3, so every change but x8 to x4 and x4 to x8 flips both
* pins.
vclk   clk_src   0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain1 gain1_src 0 pwl(0 {vdd} 10n {vdd} 12n 0 4010n 0 4012n {vdd}
+   6010n {vdd} 6012n 0 10010n 0 10012n {vdd})
vgain0 gain0_src 0 pwl(0 0 10n 0 12n {vdd} 2010n {vdd} 2012n 0
+   4010n 0 4012n {vdd} 6010n {vdd} 6012n 0 8010n 0 8012n {vdd}
+   10010n {vdd} 10012n 0)
* CHOP moves with every range change, so the selectors alternate between
* the direct state (even periods) and the cross state (odd periods).
vchop  chop_src  0 pwl(0 0 10n 0 12n {vdd} 2010n {vdd} 2012n 0
+   4010n 0 4012n {vdd} 6010n {vdd} 6012n 0 8010n 0 8012n {vdd}
+   10010n {vdd} 10012n 0)

* ---------------------------------------------------------------- input
* Each period's level keeps the output within 0.8 V of VOCM in its range.
.param vcm_in = 0.02
.param d0 = 0.020 d1 = 0.100 d2 = -0.200 d3 = 0.050 d4 = 0.150 d5 = -0.090 d6 = 0.040
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2}
+   5.5u {vcm_in+d2/2} 5.52u {vcm_in+d3/2} 7.5u {vcm_in+d3/2} 7.52u {vcm_in+d4/2}
+   9.5u {vcm_in+d4/2} 9.52u {vcm_in+d5/2} 11.5u {vcm_in+d5/2} 11.52u {vcm_in+d6/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2}
+   5.5u {vcm_in-d2/2} 5.52u {vcm_in-d3/2} 7.5u {vcm_in-d3/2} 7.52u {vcm_in-d4/2}
+   9.5u {vcm_in-d4/2} 9.52u {vcm_in-d5/2} 11.5u {vcm_in-d5/2} 11.52u {vcm_in-d6/2})

.csparam vhalf = {vdd/2}
.csparam vlow = {vdd/10}
.csparam vhigh = {0.9*vdd}
.tran 0.5n 14.1u 0 2n

.control
save v(vdd) v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(track)
save v(xdut.cfb_on) v(xdut.cfb_park) v(xdut.cfc_on) v(xdut.cfc_park)
save v(xdut.xarray.cfb_on_inv) v(xdut.xarray.cfb_park_inv)
save v(xdut.xarray.cfc_on_inv) v(xdut.xarray.cfc_park_inv)
save v(xdut.direct) v(xdut.cross) v(xdut.xarray.direct_inv) v(xdut.xarray.cross_inv)
foreach node $clkgen_nodes
  save v($node)
end
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

* ---------------------------------------------------------------- expected states
* State of each period from P1 rising: CFB joined at x8 and x4, CFC joined
* at x4, and the cross state of the selectors.
compose cfb_state values 0 1 1 0 1 1 0
compose cfc_state values 0 0 1 0 1 0 0
compose chop_state values 0 1 0 1 0 1 0
let range_margin = 1e3
let range_gap = 1e3
let chop_margin = 1e3
let chop_gap = 1e3

set pair_name = cfb
set pair_high = xdut.cfb_on
set pair_high_gate = xdut.xarray.cfb_on_inv
set pair_low = xdut.cfb_park
set pair_low_gate = xdut.xarray.cfb_park_inv
set pair_state = cfb_state
set pair_margin = range_margin
set pair_gap = range_gap
.endc
.include benches/pair_judge.inc

.control
set pair_name = cfc
set pair_high = xdut.cfc_on
set pair_high_gate = xdut.xarray.cfc_on_inv
set pair_low = xdut.cfc_park
set pair_low_gate = xdut.xarray.cfc_park_inv
set pair_state = cfc_state
.endc
.include benches/pair_judge.inc

.control
set pair_name = chop
set pair_high = xdut.cross
set pair_high_gate = xdut.xarray.cross_inv
set pair_low = xdut.direct
set pair_low_gate = xdut.xarray.direct_inv
set pair_state = chop_state
set pair_margin = chop_margin
set pair_gap = chop_gap
.endc
.include benches/pair_judge.inc

.control
echo "edge_margin_ns = $&range_margin"
echo "range_gap_ns = $&range_gap"
echo "chop_edge_margin_ns = $&chop_margin"
echo "chop_gap_ns = $&chop_gap"
let track_last = 6
.endc
.include benches/track_judge.inc

.control
* ---------------------------------------------------------------- phase timing
* Edges of period 2 at mid-supply, for the timing table of the datasheet.
let clk_fall = -1
let p1_fall = -1
let p1d_fall = -1
let p2_rise = -1
let clk_rise = -1
let track_fall = -1
let p2_fall = -1
let p1_rise = -1
meas tran clk_fall   when v(clk)=vhalf       fall=1 from=4.9u to=5.5u
meas tran p1_fall    when v(xdut.p1)=vhalf   fall=1 from=4.9u to=5.5u
meas tran p1d_fall   when v(xdut.p1d)=vhalf  fall=1 from=4.9u to=5.5u
meas tran p2_rise    when v(xdut.p2)=vhalf   rise=1 from=4.9u to=5.5u
meas tran clk_rise   when v(clk)=vhalf       rise=1 from=5.5u to=6.5u
meas tran track_fall when v(track)=vhalf     fall=1 from=5.5u to=6.5u
meas tran p2_fall    when v(xdut.p2)=vhalf   fall=1 from=5.5u to=6.5u
meas tran p1_rise    when v(xdut.p1)=vhalf   rise=1 from=5.5u to=6.5u
let found = min(min(min(clk_fall, p1_fall), min(p1d_fall, p2_rise)), min(min(clk_rise, track_fall), min(p2_fall, p1_rise)))
if found < 0
  echo "phase timing: an edge of period 2 is missing"
else
  let p1_after_clk_ns    = 1e9*(p1_fall - clk_fall)
  let p1d_after_p1_ns    = 1e9*(p1d_fall - p1_fall)
  let p2_after_p1_ns     = 1e9*(p2_rise - p1_fall)
  let track_after_clk_ns = 1e9*(track_fall - clk_rise)
  let p2_after_clk_ns    = 1e9*(p2_fall - clk_rise)
  let p1_after_p2_ns     = 1e9*(p1_rise - p2_fall)
  echo "p1_after_clk_ns = $&p1_after_clk_ns"
  echo "p1d_after_p1_ns = $&p1d_after_p1_ns"
  echo "p2_after_p1_ns = $&p2_after_p1_ns"
  echo "track_after_clk_ns = $&track_after_clk_ns"
  echo "p2_after_clk_ns = $&p2_after_clk_ns"
  echo "p1_after_p2_ns = $&p1_after_p2_ns"
end

* ---------------------------------------------------------------- clock generator extremes
.include benches/excursion.inc
.endc
.end
