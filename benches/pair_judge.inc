* ============================================================================
* pair_judge.inc              break-before-make pair edges against P1
* ============================================================================
* The deck sets vhalf, vlow and vhigh and, before each include, the variables
* pair_name, pair_high and pair_high_gate (the line that is asserted in
* state 1 and the PMOS gate line that its inverter drives), pair_low and
* pair_low_gate (the same for state 0), pair_state (a vector of 0 and 1, the
* state of each period from P1 rising), and pair_margin and pair_gap (the
* vectors that keep the worst figures, which the deck starts at 1e3).
* Periods are 2 us long and start with P1 on xdut.p1.
*
* In a period whose state changes, every edge of the four lines must fall
* between P1 rising and P1 falling, the outgoing half must have stopped
* conducting before the incoming one starts (an NMOS gate conducts above
* VDD/10, a PMOS gate below 0.9 VDD), and from 0.1 ns after the last edge
* to 200 ns into phase 2 each line stays on its side of VDD/2.  Edges are looked for from
* the phase 1 before, so a line that moves in the amplify phase gives a
* negative margin.  In a period whose state holds, no line may cross VDD/2.
* A missing edge or a line off its level sets both figures to -1000 ns.

.control
compose line_sense values 1 0 0 1
let states = $pair_state
let periods = length(states)
let k = 1
while k < periods
  let state_now = states[k]
  let state_before = states[k-1]
  let t_early = 2e-6*k - 1.2e-6
  let t_from = 2e-6*k - 200e-9
  let t_to = 2e-6*k + 1.2e-6
  let level_from = t_early
  let level_ok = 1

* ---------------------------------------------------------------- edges of a change
  if state_now <> state_before
    if state_now = 1
      set out_line = $pair_low
      set out_gate = $pair_low_gate
      set in_line = $pair_high
      set in_gate = $pair_high_gate
    else
      set out_line = $pair_high
      set out_gate = $pair_high_gate
      set in_line = $pair_low
      set in_gate = $pair_low_gate
    end
    let p1_rise = -1
    let p1_fall = -1
    let out_mid = -1
    let in_mid = -1
    let out_gate_mid = -1
    let in_gate_mid = -1
    let out_n_off = -1
    let out_p_off = -1
    let in_n_on = -1
    let in_p_on = -1
    meas tran p1_rise when v(xdut.p1)=vhalf rise=1 from=$&t_from to=$&t_to
    meas tran p1_fall when v(xdut.p1)=vhalf fall=1 from=$&t_from to=$&t_to
    meas tran out_mid when v($out_line)=vhalf fall=1 from=$&t_early to=$&t_to
    meas tran in_mid when v($in_line)=vhalf rise=1 from=$&t_early to=$&t_to
    meas tran out_gate_mid when v($out_gate)=vhalf rise=1 from=$&t_early to=$&t_to
    meas tran in_gate_mid when v($in_gate)=vhalf fall=1 from=$&t_early to=$&t_to
    meas tran out_n_off when v($out_line)=vlow fall=1 from=$&t_early to=$&t_to
    meas tran out_p_off when v($out_gate)=vhigh rise=1 from=$&t_early to=$&t_to
    meas tran in_n_on when v($in_line)=vlow rise=1 from=$&t_early to=$&t_to
    meas tran in_p_on when v($in_gate)=vhigh fall=1 from=$&t_early to=$&t_to
    let found = min(min(min(p1_rise, p1_fall), min(out_mid, in_mid)), min(out_gate_mid, in_gate_mid))
    let found = min(found, min(min(out_n_off, out_p_off), min(in_n_on, in_p_on)))
    if found < 0
      echo "$pair_name, period $&k: an edge is missing"
      let margin = -1e3
      let gap_ns = -1e3
    else
      let first = min(min(out_mid, in_mid), min(out_gate_mid, in_gate_mid))
      let last = max(max(out_mid, in_mid), max(out_gate_mid, in_gate_mid))
      let lead_ns = 1e9*(first - p1_rise)
      let tail_ns = 1e9*(p1_fall - last)
      let gap_ns = 1e9*(min(in_n_on, in_p_on) - max(out_n_off, out_p_off))
      echo "$pair_name, period $&k, to state $&state_now: first edge $&lead_ns ns after P1 rises, halves apart for $&gap_ns ns, last edge $&tail_ns ns before P1 falls"
      let margin = min(lead_ns, tail_ns)
* A measure keeps seven digits, 10 ps at 14 us, so the window of the
* levels opens 0.1 ns after the last edge rather than on a time point
* still short of it.
      let level_from = last + 0.1e-9
    end
    if margin < $pair_margin
      let $pair_margin = margin
    end
    if gap_ns < $pair_gap
      let $pair_gap = gap_ns
    end
  end

* ---------------------------------------------------------------- levels
* Each line's distance from VDD/2 towards its level, least over the window.
  let window = (time ge level_from) and (time le t_to)
  let sign = 2*state_now - 1
  let j = 0
  foreach line $pair_high $pair_high_gate $pair_low $pair_low_gate
    let sense = sign*(2*line_sense[j] - 1)
    let least = vecmin(sense*(v($line) - vhalf)*window + 1e3*(1 - window))
    if least < 0
      echo "$pair_name, period $&k: $line leaves its level"
      let level_ok = 0
    end
    let j = j + 1
  end
  if level_ok = 0
    let $pair_margin = -1e3
    let $pair_gap = -1e3
  end
  let k = k + 1
end
.endc
