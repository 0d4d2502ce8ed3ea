* segrid loop testbench at x4: differential and common-mode margins
* ============================================================================
* loop_x4.sp                differential and common-mode loop gain, x4
* ============================================================================

.param write_spectra = 0
.param write_loop = 1
.param gain_range = 4
.param cm_offset = 0
.include benches/amplify.inc
.include benches/amplify_runs.inc
.end
