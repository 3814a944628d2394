* written by python -m fanlight.integrator.sizer (make size); generated, do not edit
.param integrator_ibias = 5.4129e-06 integrator_vref = 1.65 integrator_load = 3e-13
