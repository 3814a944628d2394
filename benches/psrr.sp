integrator supply rejection at fres for each feedback setting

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

  .include benches/autozero_phase.inc
  .include benches/integrate_phase.inc
  * AC on vdd only
  alterparam supply_ac = 1
  reset
  op
  let out_dc = v(out)
  echo "out_dc_{$setting}_v = $&out_dc"

  ac lin 1 $&fres $&fres
  let atten = 20 * log10(abs(v(vdd) / v(out)))
  echo "atten_{$setting}_db = $&atten"
end
.endc
.end
