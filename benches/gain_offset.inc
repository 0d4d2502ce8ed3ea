* ============================================================================
* gain_offset.inc             input-referred offset from the held samples
* ============================================================================
* The deck fills vin and vout with two samples per range, entries 2j+1 and
* 2j+2 for the range range_gain[j].  The offset is the intercept of each
* range's two samples referred to the input, so that vout = gain * (vin +
* offset).  A range whose two inputs or two outputs are equal has no slope,
* and its figure is left unprinted so that the row fails.

.control
let ranges = length(range_gain)
let j = 0
while j < ranges
  let first = 2*j + 1
  let second = 2*j + 2
  let span = vin[second] - vin[first]
  * ngspice reads nothing from an index into a vector of length 1
  let nominal = range_gain
  if ranges > 1
    let nominal = range_gain[j]
  end
  let slope = 0
  if abs(span) > 1e-6
    let slope = (vout[second] - vout[first])/span
  end
  if abs(slope) < 0.1
    echo "offset fit: no slope between the two x$&nominal samples"
  else
    let offset_mv = 1000*(vout[first]/slope - vin[first])
    echo "offset_x{$&nominal}_mv = $&offset_mv"
  end
  let j = j + 1
end
.endc
