* segrid loop testbench at x8: differential and common-mode margins
* ============================================================================
* loop_x8.sp                differential and common-mode loop gain, x8
* ============================================================================

.param write_spectra = 0
.param write_loop = 1
.param gain_range = 8
.param cm_offset = 0
.include benches/amplify.inc
.include benches/amplify_runs.inc
.end
