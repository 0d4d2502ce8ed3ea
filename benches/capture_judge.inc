* ============================================================================
* capture_judge.inc           GAIN capture window from X4 in phase 1
* ============================================================================
* The deck saves v(x4) and sets vhalf.  Pulse k is high (x16, X4 low) for
* even k and low (x4, X4 high) for odd k, and periods 2j and 2j + 1 carry the
* j-th half width.  Pulse k is read on X4 in mid phase 1 of period k + 1.
* The window is the least half width at which both pulses, and every wider
* pair, were taken; a miss at the widest pair gives 1000 ns.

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
    meas tran x4_read find v(x4) at=$&t_read
    let want_x4 = k - 2*j
    let got_x4 = x4_read gt vhalf
    if got_x4 = want_x4
      echo "period $&k: pulse of +-$&w ns taken"
    else
      echo "period $&k: pulse of +-$&w ns missed"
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
echo "window_ns = $&window"
.endc
