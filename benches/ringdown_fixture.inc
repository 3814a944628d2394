* stimulus of the ringdown bench: supply, phase controls, the integrator and the resonator's motional arm
.param s150=1 s300=0 s600=0 ibias_scale=1 trim_delay=0 ringdown_setting=0
.param edge=1n az_release={integrator_autozero}
.param reset_close={az_release + integrator_reset_gap}
.param stop={reset_close + integrator_unity_gain}
.param release={stop + 1 / (4 * resonator_fres) + trim_delay}
.param cm_swing={integrator_drive / resonator_rm * sqrt(resonator_lm / resonator_cm)}

vdd vdd 0 dc {vdd}

* phases with the stated edge, at the supply's level but the reset's, at its regulated level: auto-zero with sense
* held, the reset closed, the drive stopped at a rising zero crossing with the hold released, then the reset
* released a quarter period and td later
vaz az 0 pwl(0 {vdd} {az_release} {vdd} {az_release + edge} 0)
vhold hold 0 pwl(0 {vdd} {stop} {vdd} {stop + edge} 0)
vrst rst 0 pwl(0 0 {reset_close} 0 {reset_close + edge} {integrator_reset_gate} {release} {integrator_reset_gate}
+ {release + edge} 0)

.include benches/integrator_dut.inc

* the motional arm of benches/resonator.inc, whose Cp integrator_dut.inc already holds; the drive has stopped
* at 0 V at a rising zero crossing, where Lm carries no current and Cm holds its swing, stepped in at the stop
* because an element's ic is kept only with uic, which would lose the amplifier's operating point
rm drive motional1 {resonator_rm}
cm motional1 charged {resonator_cm}
vcharge charged motional2 pwl(0 0 {stop} 0 {stop + 1p} {-cm_swing})
lm motional2 sense {resonator_lm}
