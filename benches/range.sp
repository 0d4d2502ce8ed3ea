* segrid range-change testbench: range and chop edges, ADC track window
* ============================================================================
* range.sp                    range and chop edges against P1, both ways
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
* CHOP rises and falls with GAIN, so the selectors move to the cross state
* in phase 1 of period 2 and back in phase 1 of period 3.
vchop  chop_src 0 pwl(0 0 2.01u 0 2.012u {vdd} 4.01u {vdd} 4.012u 0)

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
.csparam vlow = {vdd/10}
.csparam vhigh = {0.9*vdd}
.tran 0.5n 8.05u 0 2n

.control
save v(vdd) v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.x4) v(xdut.x4b) v(track)
save v(xdut.direct) v(xdut.cross) v(xdut.xarray.direct_inv) v(xdut.xarray.cross_inv)
foreach node $clkgen_nodes
  save v($node)
end
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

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

* ---------------------------------------------------------------- chop edges
* The selector lines, with the PMOS gates that the array's inverters drive,
* must move only while P1 is high.  The half that turns off must have
* stopped conducting before the other starts: an NMOS gate conducts above a
* tenth of VDD and a PMOS gate below nine tenths, which holds over the
* input range (within 0.23 V of VSS).  The edges are looked for from the
* amplify phase before, so a line that moves there gives a negative margin.
* Each measure is cleared first, so a missed edge fails the figure rather
* than repeating the last one.
let chop_margin_worst = 1e3
let chop_gap_worst = 1e3
let k = 2
while k < 4
  if k = 2
    set outgoing = direct
    set outgoing_inv = direct_inv
    set incoming = cross
    set incoming_inv = cross_inv
  else
    set outgoing = cross
    set outgoing_inv = cross_inv
    set incoming = direct
    set incoming_inv = direct_inv
  end
  let t_from = 2e-6*k - 200e-9
  let t_to = 2e-6*k + 1.2e-6
  let t_early = 2e-6*k - 1.2e-6
  unlet p1_rise p1_fall out_mid in_mid out_inv_mid in_inv_mid
  unlet out_n_off out_p_off in_n_on in_p_on
  meas tran p1_rise when v(xdut.p1)=vhalf rise=1 from=$&t_from to=$&t_to
  meas tran p1_fall when v(xdut.p1)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran out_mid when v(xdut.$outgoing)=vhalf fall=1 from=$&t_early to=$&t_to
  meas tran in_mid when v(xdut.$incoming)=vhalf rise=1 from=$&t_early to=$&t_to
  meas tran out_inv_mid when v(xdut.xarray.$outgoing_inv)=vhalf rise=1 from=$&t_early to=$&t_to
  meas tran in_inv_mid when v(xdut.xarray.$incoming_inv)=vhalf fall=1 from=$&t_early to=$&t_to
  meas tran out_n_off when v(xdut.$outgoing)=vlow fall=1 from=$&t_early to=$&t_to
  meas tran out_p_off when v(xdut.xarray.$outgoing_inv)=vhigh rise=1 from=$&t_early to=$&t_to
  meas tran in_n_on when v(xdut.$incoming)=vlow rise=1 from=$&t_early to=$&t_to
  meas tran in_p_on when v(xdut.xarray.$incoming_inv)=vhigh fall=1 from=$&t_early to=$&t_to
  let first = min(min(out_mid, in_mid), min(out_inv_mid, in_inv_mid))
  let last = max(max(out_mid, in_mid), max(out_inv_mid, in_inv_mid))
  let lead_ns = 1e9*(first - p1_rise)
  let tail_ns = 1e9*(p1_fall - last)
  let gap_ns = 1e9*(min(in_n_on, in_p_on) - max(out_n_off, out_p_off))
  echo "chop change $&k, $outgoing to $incoming: first edge $&lead_ns ns after P1 rises, halves apart for $&gap_ns ns, last edge $&tail_ns ns before P1 falls"
  let chop_margin = min(lead_ns, tail_ns)
  if chop_margin < chop_margin_worst
    let chop_margin_worst = chop_margin
  end
  if gap_ns < chop_gap_worst
    let chop_gap_worst = gap_ns
  end
  let k = k + 1
end
echo "chop_edge_margin_ns = $&chop_margin_worst"
echo "chop_gap_ns = $&chop_gap_worst"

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
