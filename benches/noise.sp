integrator output noise from 10 kHz to 20 MHz at the 300 fF setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.include benches/integrator_fixture.inc

.control
set numdgt=10
alterparam s150 = 0
alterparam s300 = 1
alterparam s600 = 0

* auto-zero operating point, for the voltage stored on CAZ
alterparam az_on = 1
alterparam hold_on = 1
alterparam held_caz = 0
alterparam held_link = 0
reset
op
let stored_v = v(sense) - v(gate)
set stored_text = "$&stored_v"

* integrate state held at that voltage
alterparam stored = $stored_text
alterparam az_on = 0
alterparam hold_on = 0
alterparam held_caz = 1
alterparam held_link = 1
reset
op
let out_dc = v(out)
echo "out_dc_300_v = $&out_dc"

noise v(out) iin dec 50 10k 20meg
let vout_rms_300_mv = onoise_total * 1e3
echo "vout_rms_300_mv = $&vout_rms_300_mv"
.endc
.end
