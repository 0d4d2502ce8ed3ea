* segrid range-change testbench: range edges and ADC track window
* ============================================================================
* range.sp                    range edges against P1, x16 to x4 and back
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc
.include benches/clkgen_nodes.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
* GAIN falls at the start of phase 1 of period 1 and rises at the start of
* phase 1 of period 2, so the range moves to x4 in phase 1 of period 2 and
* back to x16 in phase 1 of period 3.
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain  gain_src 0 pwl(0 {vdd} 2.01u {vdd} 2.012u 0 4.01u 0 4.012u {vdd})
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
.param vcm_in = 0.02
.param d0 = 0.020 d1 = 0.055 d2 = -0.220 d3 = 0.050
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2}
+   5.5u {vcm_in+d2/2} 5.52u {vcm_in+d3/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2}
+   5.5u {vcm_in-d2/2} 5.52u {vcm_in-d3/2})

.csparam vhalf = {vdd/2}
.tran 0.5n 8.05u 0 2n

.control
save v(vdd) v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.x4) v(xdut.x4b) v(track)
foreach node $clkgen_nodes
  save v($node)
end
run

* ---------------------------------------------------------------- range edges
* Each change must start after P1 has risen and end before P1 falls, while
* the summing nodes sit at VICM and the outputs are shorted.  Times are at
* mid-supply.
let margin_worst = 1e3
let k = 2
while k < 4
  let t_from = 2e-6*k - 200e-9
  let t_to = 2e-6*k + 1.2e-6
  meas tran p1_rise when v(xdut.p1)=vhalf rise=1 from=$&t_from to=$&t_to
  meas tran p1_fall when v(xdut.p1)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran x4_edge when v(xdut.x4)=vhalf cross=1 from=$&t_from to=$&t_to
  meas tran x4b_edge when v(xdut.x4b)=vhalf cross=1 from=$&t_from to=$&t_to
  let first = min(x4_edge, x4b_edge)
  let last = max(x4_edge, x4b_edge)
  let lead_ns = 1e9*(first - p1_rise)
  let tail_ns = 1e9*(p1_fall - last)
  let gap_ns = 1e9*(last - first)
  echo "change $&k: first edge $&lead_ns ns after P1 rises, gap $&gap_ns ns, last edge $&tail_ns ns before P1 falls"
  let margin = min(lead_ns, tail_ns)
  if margin < margin_worst
    let margin_worst = margin
  end
  let k = k + 1
end
echo "edge_margin_ns = $&margin_worst"

* ---------------------------------------------------------------- ADC track window
* TRACK must rise only after P1 has fallen, so the ADC never meets the shorted
* outputs, and fall before P2 does, so it holds a finished output.
let track_worst = 1e3
let k = 1
while k < 4
  let t_from = 2e-6*k + 0.9e-6
  let t_to = 2e-6*(k+1) + 0.1e-6
  meas tran p1_off when v(xdut.p1)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran track_on when v(track)=vhalf rise=1 from=$&t_from to=$&t_to
  meas tran track_off when v(track)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran p2_off when v(xdut.p2)=vhalf fall=1 from=$&t_from to=$&t_to
  let opens_ns = 1e9*(track_on - p1_off)
  let closes_ns = 1e9*(p2_off - track_off)
  echo "period $&k: TRACK rises $&opens_ns ns after P1 falls and falls $&closes_ns ns before P2"
  let track_margin = min(opens_ns, closes_ns)
  if track_margin < track_worst
    let track_worst = track_margin
  end
  let k = k + 1
end
echo "track_margin_ns = $&track_worst"

* ---------------------------------------------------------------- phase timing
* Edges of period 2 at mid-supply, for the timing table of the datasheet.
meas tran clk_fall   when v(clk)=vhalf       fall=1 from=4.9u to=5.5u
meas tran p1_fall    when v(xdut.p1)=vhalf   fall=1 from=4.9u to=5.5u
meas tran p1d_fall   when v(xdut.p1d)=vhalf  fall=1 from=4.9u to=5.5u
meas tran p2_rise    when v(xdut.p2)=vhalf   rise=1 from=4.9u to=5.5u
meas tran clk_rise   when v(clk)=vhalf       rise=1 from=5.5u to=6.5u
meas tran track_fall when v(track)=vhalf     fall=1 from=5.5u to=6.5u
meas tran p2_fall    when v(xdut.p2)=vhalf   fall=1 from=5.5u to=6.5u
meas tran p1_rise    when v(xdut.p1)=vhalf   rise=1 from=5.5u to=6.5u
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

* ---------------------------------------------------------------- clock generator extremes
.include benches/excursion.inc
.endc
.end
