zt
.param ibias_scale=1
xdut sense out integrator
echo ratio_150 = 1
echo ratio_600 = 1
