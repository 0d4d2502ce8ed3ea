* segrid noise testbench at x16: output noise and summing-node load
* ============================================================================
* noise.sp                    .noise in phase 2 plus the sampled kT/C term
* ============================================================================
* The sum is made by benches/noise_total.py from the figures printed here.

.param write_spectra = 1
.param write_loop = 0
.param gain_range = 16
.param cm_offset = 0
.include benches/amplify.inc
.include benches/amplify_runs.inc
.end
