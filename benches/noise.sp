integrator output noise from 10 kHz to 20 MHz at the 300 fF setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.include benches/integrator_fixture.inc

.control
set numdgt=10
alterparam s150 = 0
alterparam s300 = 1
alterparam s600 = 0

.include benches/autozero_phase.inc
.include benches/integrate_phase.inc
reset
op
let out_dc = v(out)
echo "out_dc_300_v = $&out_dc"

noise v(out) iin dec 50 10k 20meg
let vout_rms_300_mv = onoise_total * 1e3
echo "vout_rms_300_mv = $&vout_rms_300_mv"
.endc
.end
