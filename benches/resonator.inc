* written by python -m fanlight.resonator (make resonator); generated, do not edit
.param resonator_fres = 1973831.19437
.param resonator_q = 296.268737695
.param resonator_cp = 5.48e-12
.param resonator_rm = 126000 resonator_lm = 3.01 resonator_cm = 2.16e-15
.subckt resonator drive sense
rm drive motional1 126000
cm motional1 motional2 2.16e-15
lm motional2 sense 3.01
cp drive sense 5.48e-12
.ends resonator
