rm_ohm = 126 kOhm
lm_h = 3.01
cm_f = 2.16e-15
cp_f = 5.48e-12
fres_hz = 1.977e6
q = 297
