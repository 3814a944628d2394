vref vref 0 {integrator_vref}

* the bias is pushed into the port from vdd, as a mirror of the chip's bias would, and the port's wire loads it
* to vss
bbias vdd ibias i = {integrator_ibias * ibias_scale} * (temper + 273.15) / 300.15
cport ibias 0 {integrator_port}

* the selection follows vdd, so its ripple reaches the bank switches
esel150 sel150 0 vdd 0 {s150}
esel300 sel300 0 vdd 0 {s300}
esel600 sel600 0 vdd 0 {s600}

xdut sense out gate vref ibias az hold rst sel150 sel300 sel600 vdd 0 integrator

* the injected current stands for the motional current, so only the feed-through capacitance is kept
cfeedthrough drive sense {resonator_cp}
vdrive drive 0 0
cload out 0 {integrator_load}
