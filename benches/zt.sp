integrator transimpedance at fres for each feedback setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.include benches/integrator_fixture.inc
.csparam fres = {resonator_fres}

.control
set numdgt=10
foreach setting 150 300 600
  alterparam s150 = 0
  alterparam s300 = 0
  alterparam s600 = 0
  alterparam s$setting = 1

  * auto-zero operating point, for the voltage stored on CAZ
  alterparam az_on = 1
  alterparam hold_on = 1
  alterparam held_caz = 0
  alterparam held_link = 0
  alterparam input_ac = 0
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
  alterparam input_ac = 1
  reset
  op
  let out_dc = v(out)
  echo "out_dc_{$setting}_v = $&out_dc"
  echo "stored_{$setting}_v = $stored_text"

  ac lin 1 $&fres $&fres
  let ratio = abs(v(out)) * 2 * pi * fres * $setting * 1e-15
  echo "ratio_$setting = $&ratio"
end
.endc
.end
