.param edge=1n az_release=200n reset_close=300n hold_release=500n reset_release=1u ibias_scale=1
.param integrate={reset_release + edge}

vdd vdd 0 dc {vdd} sin({vdd} {supply_amplitude} {resonator_fres} {integrate})
.include ../../../benches/integrator_dut.inc

* auto-zero, then sense held with the reset closed, then unity gain, then integration
vaz az 0 pwl(0 {vdd} {az_release} {vdd} {az_release + edge} 0)
vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + edge} 0)
vrst rst 0 pwl(0 0 {reset_close} 0 {reset_close + edge} {vdd} {reset_release} {vdd} {reset_release + edge} 0)

iin 0 sense sin(0 {input_amplitude} {resonator_fres} {integrate})
