* run at tt, 3.3 V, 27 C
.param vdd=3.3
.param write_loop = 1
.param range_x4 = 0
.end
