* ============================================================================
* gain_offset.inc             input-referred offset from the held samples
* ============================================================================
* The deck fills vin and vout, entries 1 and 2 at x16, 3 and 4 at x8, 5 and 6
* at x4.  The offset is the intercept of each range's two samples referred to
* the input, so that vout = gain * (vin + offset).  A range whose two inputs
* or two outputs are equal has no slope, and its figure is left unprinted so
* that the row fails.

.control
let range_gain = vector(3)
let range_gain[0] = 16
let range_gain[1] = 8
let range_gain[2] = 4
let j = 0
while j < 3
  let first = 2*j + 1
  let second = 2*j + 2
  let span = vin[second] - vin[first]
  let nominal = range_gain[j]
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
