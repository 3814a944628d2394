psrr
.param ibias_scale=1
xdut sense out integrator
