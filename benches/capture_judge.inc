* ============================================================================
* capture_judge.inc           capture window from a range or chop line
* ============================================================================
* The deck sets vhalf and, before each include, the variables judge_line (a
* saved node, such as cfb_on or cross), judge_odd_high (1 where a low pulse
* drives the line high, as CFB_ON; 0 where a high pulse does, as CROSS) and
* judge_figure.
* Pulse k is high for even k and low for odd k, and periods 2j and 2j + 1
* carry the j-th half width.  Pulse k is read on the line in mid phase 1 of
* period k + 1.  The window is the least half width at which both pulses,
* and every wider pair, were taken; a miss at the widest pair gives 1000 ns.

.control
compose half_width values 4 3 2 1.5 1 0.75 0.5 0.25
let window = 1000
let widest_ok = 1
let j = 0
while j < 8
  let w = half_width[j]
  let pair_ok = 1
  let k = 2*j
  while k < 2*j + 2
    let t_read = 2e-6*(k+1) + 0.5e-6
    unlet line_read
    meas tran line_read find v($judge_line) at=$&t_read
    let odd = k - 2*j
    let want_high = (1 - $judge_odd_high) + (2*$judge_odd_high - 1)*odd
    let got_high = line_read gt vhalf
    if got_high = want_high
      echo "$judge_line, period $&k: pulse of +-$&w ns taken"
    else
      echo "$judge_line, period $&k: pulse of +-$&w ns missed"
      let pair_ok = 0
    end
    let k = k + 1
  end
  if pair_ok = 0
    let widest_ok = 0
  end
  if widest_ok = 1
    let window = w
  end
  let j = j + 1
end
echo "$judge_figure = $&window"
.endc
