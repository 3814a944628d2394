rm_ohm = 126e3
lm_h = 3.01
cm_ff = 2.16
cp_f = 5.48e-12
fres_hz = 1.977e6
q = 297
