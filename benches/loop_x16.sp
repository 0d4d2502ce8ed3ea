* segrid loop testbench at x16: differential and common-mode margins
* ============================================================================
* loop_x16.sp               differential and common-mode loop gain, x16
* ============================================================================

.param write_spectra = 0
.param write_loop = 1
.param gain_range = 16
.param cm_offset = 0
.include benches/amplify.inc
.include benches/amplify_runs.inc
.end
