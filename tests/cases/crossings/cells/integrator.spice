.subckt integrator sense out
r1 sense out 1k
.ends
