* written by python -m fanlight.integrator.sizer (make size); generated, do not edit
.param integrator_ibias = 4.6595e-06 integrator_vref = 1.65 integrator_load = 3e-13 integrator_port = 5e-14
.param integrator_drive = 0.2 integrator_carea_typ = 1.5e-15 integrator_reset_gate = 2.8
.param integrator_autozero = 2e-07 integrator_reset_gap = 1e-07 integrator_unity_gain = 2e-07
.param integrator_cf150 = 1.50183e-13 integrator_area150 = 98.01
.param integrator_cf300 = 3.00366e-13 integrator_area300 = 196.02
.param integrator_cf600 = 6.00732e-13 integrator_area600 = 392.04
