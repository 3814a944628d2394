# the 150 fF setting's 2 A0 against 2.97 V at ss_cbcs_2v97_0c, whose limit is a drive of 322.38 mV
drive_mv = 322.0
cf_ff = [150, 300, 600]
load_pf = 0.3
vref_v = 1.65
bias_port_ff = 50
reset_gate_v = 2.8

[phases]
autozero_ns = 200
reset_gap_ns = 100
unity_gain_ns = 200
