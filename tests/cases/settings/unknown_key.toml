drive_mv = 200
cf_ff = [150, 300, 600]
load_pf = 0.3
vref_v = 1.65
vdd_v = 3.3
bias_port_ff = 50
reset_gate_v = 2.8

[phases]
autozero_ns = 200
reset_gap_ns = 100
unity_gain_ns = 200
