* segrid offset testbench: residual offset after demodulating a chop pair
* ============================================================================
* offset.sp                   chopped x16 offset at 0 V input
* ============================================================================

.param vin_diff = 0
.include benches/offset_pair.inc
.end
