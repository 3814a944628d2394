integrator drift of out with no input over the read of the ringdown bench, for each feedback setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.param s150=1 s300=0 s600=0 ibias_scale=1
.param edge=1n az_release=200n reset_close=300n stop=500n
.param release={stop + 1 / (4 * resonator_fres)}
.csparam fres = {resonator_fres}
.csparam tau = {2 * resonator_lm / resonator_rm}
.csparam release_time = {release}
.csparam cf150 = {integrator_cf150 + integrator_area150 * (cap_carea - integrator_carea_typ)}
.csparam cf300 = {integrator_cf300 + integrator_area300 * (cap_carea - integrator_carea_typ)}
.csparam cf600 = {integrator_cf600 + integrator_area600 * (cap_carea - integrator_carea_typ)}

* the simulator's ground is vref, so that sense sits a few mV from it; the kit's MIM has 55 mohm in series, and
* with its plate at 1.65 V the rounding of every solve moves a few fA per unit onto sense
vss vss 0 {-integrator_vref}
vdd vdd vss dc {vdd}

* the phases of the ringdown bench with the drive at rest, so that only the resonator's Cp is on sense
vaz az vss pwl(0 {vdd} {az_release} {vdd} {az_release + edge} 0)
vhold hold vss pwl(0 {vdd} {stop} {vdd} {stop + edge} 0)
vrst rst vss pwl(0 0 {reset_close} 0 {reset_close + edge} {integrator_reset_gate} {release} {integrator_reset_gate}
+ {release + edge} 0)

bbias vdd ibias i = {integrator_ibias * ibias_scale} * (temper + 273.15) / 300.15
cport ibias vss {integrator_port}
esel150 sel150 vss vdd vss {s150}
esel300 sel300 vss vdd vss {s300}
esel600 sel600 vss vdd vss {s600}

xdut sense out gate 0 ibias az hold rst sel150 sel300 sel600 vdd vss integrator

cfeedthrough vss sense {resonator_cp}
cload out vss {integrator_load}

.control
set numdgt=10
save v(out)

* the ringdown bench reads its level over the ten cycles that end at read_time after the release
let period = 1 / fres
let read_time = (ceil(2 * tau / period) + 10) * period
let read_us = read_time * 1e6
echo "read_time_us = $&read_us"
let step = period / 10
set step_text = "$&step"
let run_end = release_time + read_time + step
set run_end_text = "$&run_end"

* a steady drift moves the mean over a window by its value at the window's middle; the early window starts
* once the release has settled
let early_from = release_time + 10 * period
let early_to = early_from + 10 * period
let late_to = release_time + read_time
let late_from = late_to - 10 * period
let span = late_to - early_to
let counted = read_time - 5 * period

foreach setting 150 300 600
  alterparam s150 = 0
  alterparam s300 = 0
  alterparam s600 = 0
  alterparam s$setting = 1
  reset
  tran $step_text $run_end_text 0 $step_text
  * ngspice measures an empty window as 0, so a run that stops before the read must fail
  let last = time[length(time) - 1]
  if last < late_to
    echo "error: the run at setting $setting stopped at $&last s, before the read ends"
  end
  meas tran early AVG v(out) from=$&early_from to=$&early_to
  meas tran late AVG v(out) from=$&late_from to=$&late_to
  let slope = (late - early) / span
  let drift = slope * counted * 1e3
  let current = slope * cf$setting * 1e15
  echo "drift_{$setting}_mv = $&drift"
  echo "leakage_{$setting}_fa = $&current"
end
.endc
.end
