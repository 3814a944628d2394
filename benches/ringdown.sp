integrator ring-down through a release trimmed at 3.3 V and 27 C, for each feedback setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.include benches/ringdown_fixture.inc
.csparam fres = {resonator_fres}
.csparam tau = {2 * resonator_lm / resonator_rm}
.csparam motional = {integrator_drive / resonator_rm}
.csparam reference = {integrator_vref}
.csparam bias = {integrator_ibias * ibias_scale}
.csparam corner_vdd = {vdd}
.csparam stop = {stop}
.csparam code_step = 0.25e-9
.csparam only = {ringdown_setting}
.csparam cf150 = {integrator_cf150 + integrator_area150 * (cap_carea - integrator_carea_typ)}
.csparam cf300 = {integrator_cf300 + integrator_area300 * (cap_carea - integrator_carea_typ)}
.csparam cf600 = {integrator_cf600 + integrator_area600 * (cap_carea - integrator_carea_typ)}

.control
set numdgt=10

* make crossings rewrites this one line to run the 150 fF setting alone away from the locked corners
set settings = ( 150 300 600 )
* a row that judges one setting names it in ringdown_setting, so that the others are not simulated
if only > 0
  set settings = ( $&only )
end
save v(out) i(vcharge) @bbias[i]

* every run ends at read_time after the release, two decay times rounded up to whole cycles and ten cycles more,
* and the level is read over the ten cycles before it; vectors live in the plot of their run, so what crosses from
* one run to the next is kept as text
let period = 1 / fres
let read_time = (ceil(2 * tau / period) + 10) * period
let step = period / 100
set step_text = "$&step"
let run_length = stop + period / 4 + read_time
set run_length_text = "$&run_length"
let run_end = run_length + step
set run_end_text = "$&run_end"

* the corner's temperature from the PTAT bias, before anything is changed
op
let corner_temp = @bbias[i] / bias * 300.15 - 273.15
set corner_temp_text = "$&corner_temp"
set corner_vdd_text = "$&corner_vdd"

foreach setting $settings
  alterparam s150 = 0
  alterparam s300 = 0
  alterparam s600 = 0
  alterparam s$setting = 1

  * trim at 3.3 V and 27 C; reset brings back the deck's own temperature, so the trim's is set after it
  alterparam vdd = 3.3
  alterparam trim_delay = 0
  reset
  option temp = 27
  op
  let witness = @bbias[i] * 1e6
  echo "trim_ibias_{$setting}_ua = $&witness"
  set finish_text = "$run_length_text"
  tran $step_text $run_end_text 0 $step_text
  * the transient's analysis time, on one thread its CPU time
  rusage time
  .include benches/ringdown_level.inc
  let trim_level = level * 1e3
  echo "trim_level_{$setting}_mv = $&trim_level"
  * a later release raises the level by I0/Cf per second
  let code = floor(-level / (motional / cf * code_step) + 0.5)
  echo "trim_code_$setting = $&code"
  let delay = code * code_step
  set delay_text = "$&delay"

  * the code held at the corner's supply and temperature; at the trim point too, because the level rises a
  * little less than I0/Cf per second of delay
  alterparam vdd = $corner_vdd_text
  alterparam trim_delay = $delay_text
  reset
  option temp = $corner_temp_text
  let finish = $run_length_text + $delay_text
  set finish_text = "$&finish"
  let run_end = finish + $step_text
  set run_end_text = "$&run_end"
  tran $step_text $run_end_text 0 $step_text
  rusage time
  .include benches/ringdown_level.inc
  let result = level * 1e3
  echo "level_err_{$setting}_mv = $&result"
end
.endc
.end
