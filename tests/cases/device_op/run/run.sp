* run at tt, 3.3 V, 27 C
vvdd vdd 0 3.3
xamp vdd 0 in out bias amp
.end
