# the saturated range about vref = 1.65 V, with room 0.4 V below, and the largest A0 over the corners 1 mV
# past or inside it, for the 150 fF setting of the default bank and resonator
[range]
low_v = 1.25
high_v = 2.30

[past]
amplitude_v = 0.401

[inside]
amplitude_v = 0.399

[phases]
autozero_ns = 200
reset_gap_ns = 100
unity_gain_ns = 200
