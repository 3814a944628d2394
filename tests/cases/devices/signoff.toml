# every transistor of the integrator's sizes drawn alone in its tie ring (make devices), for signoff's drc and lvs:
# signoff run tests/cases/devices/signoff.toml --only drc,lvs
name = "devices"
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["integrator_device_m1", "integrator_device_cascoden", "integrator_device_cascodep", "integrator_device_load", "integrator_device_diode", "integrator_device_stack", "integrator_device_receiver", "integrator_device_receiver_cascode", "integrator_device_sink", "integrator_device_sink_cascode", "integrator_device_reset", "integrator_device_autozero", "integrator_device_hold", "integrator_device_inverter_n", "integrator_device_inverter_p", "integrator_device_bank_n", "integrator_device_bank_p"]
layout = "build/devices/{cell}.gds"
schematic = "build/devices/{cell}.cdl"
