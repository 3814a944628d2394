* written by python -m fanlight.integrator.sizer (make size); generated, do not edit
.param integrator_ibias = 8.5385e-06 integrator_vref = 1.65 integrator_load = 3e-13 integrator_port = 5e-14
