* segrid offset testbench: a 20 uV input read back through a chop pair
* ============================================================================
* offset_known.sp             chopped x16 pair at 20 uV input
* ============================================================================

.param vin_diff = 20e-6
.include benches/offset_pair.inc
.end
