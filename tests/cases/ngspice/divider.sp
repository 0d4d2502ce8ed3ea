* divider with a known operating point
* ============================================================================
* divider.sp                  clean run, 0.25 V at x
* ============================================================================

v1 in 0 dc 1
r1 in x 3k
r2 x  0 1k

.control
op
if $sim_status <> 0
  echo "Error: operating point failed"
  quit 1
end
let level = v(x)
echo "level = $&level"
.endc
.end
