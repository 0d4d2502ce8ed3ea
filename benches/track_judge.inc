* ============================================================================
* track_judge.inc             ADC track window against P1 and P2
* ============================================================================
* The deck sets vhalf and the vector track_last.  In each period k from 1 to
* track_last (2 us long, P1 first) TRACK must rise only after P1 has fallen,
* so the ADC never meets the shorted outputs, and fall before P2 does, so it
* holds a finished output.  A missing edge gives -1000 ns.

.control
let track_worst = 1e3
let k = 1
while k < track_last + 1
  let t_from = 2e-6*k + 0.9e-6
  let t_to = 2e-6*(k+1) + 0.1e-6
  let p1_off = -1
  let track_on = -1
  let track_off = -1
  let p2_off = -1
  meas tran p1_off when v(xdut.p1)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran track_on when v(track)=vhalf rise=1 from=$&t_from to=$&t_to
  meas tran track_off when v(track)=vhalf fall=1 from=$&t_from to=$&t_to
  meas tran p2_off when v(xdut.p2)=vhalf fall=1 from=$&t_from to=$&t_to
  if min(min(p1_off, track_on), min(track_off, p2_off)) < 0
    echo "period $&k: an edge of P1, TRACK or P2 is missing"
    let track_margin = -1e3
  else
    let opens_ns = 1e9*(track_on - p1_off)
    let closes_ns = 1e9*(p2_off - track_off)
    echo "period $&k: TRACK rises $&opens_ns ns after P1 falls and falls $&closes_ns ns before P2"
    let track_margin = min(opens_ns, closes_ns)
  end
  if track_margin < track_worst
    let track_worst = track_margin
  end
  let k = k + 1
end
echo "track_margin_ns = $&track_worst"
.endc
