* switched stimulus of the integrator: the nets and values of benches/integrator_fixture.inc with timed phases
.param edge=1n az_release=200n reset_close=300n hold_release=500n reset_release=1u
.param integrate={reset_release + edge}

vdd vdd 0 dc {vdd} sin({vdd} {supply_amplitude} {resonator_fres} {integrate})
vref vref 0 {integrator_vref}
bbias vdd ibias i = {integrator_ibias} * (temper + 273.15) / 300.15
cport ibias 0 {integrator_port}

* auto-zero, then sense held with the reset closed, then unity gain, then integration
vaz az 0 pwl(0 {vdd} {az_release} {vdd} {az_release + edge} 0)
vhold hold 0 pwl(0 {vdd} {hold_release} {vdd} {hold_release + edge} 0)
vrst rst 0 pwl(0 0 {reset_close} 0 {reset_close + edge} {vdd} {reset_release} {vdd} {reset_release + edge} 0)

* the selection follows vdd as in the AC benches, so its ripple reaches the bank switches in both
esel150 sel150 0 vdd 0 {s150}
esel300 sel300 0 vdd 0 {s300}
esel600 sel600 0 vdd 0 {s600}

xdut sense out gate vref ibias az hold rst sel150 sel300 sel600 vdd 0 integrator

cfeedthrough drive sense {resonator_cp}
vdrive drive 0 0
cload out 0 {integrator_load}
iin 0 sense sin(0 {input_amplitude} {resonator_fres} {integrate})
