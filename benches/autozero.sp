integrator settling and overshoot after each phase change of the ringdown bench's sequence, without drive

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.param s150=1 s300=0 s600=0 ibias_scale=1 gate_start=0
.param held_az=0 held_az_open=0 held_rst_close=0 held_hold_open=0
.param edge=1n az_release={integrator_autozero + held_az}
.param reset_close={az_release + integrator_reset_gap + held_az_open}
.param stop={reset_close + integrator_unity_gain + held_rst_close}
.param release={stop + 1 / (4 * resonator_fres) + held_hold_open}
.csparam autozero_length = {integrator_autozero}
.csparam gap_length = {integrator_reset_gap}
.csparam unity_length = {integrator_unity_gain}
.csparam quarter = {1 / (4 * resonator_fres)}
.csparam edge = {edge}

vdd vdd 0 dc {vdd}

* the phases of the ringdown bench, the reset released a quarter period after the drive stop with no trimmed delay
vaz az 0 pwl(0 {vdd} {az_release} {vdd} {az_release + edge} 0)
vhold hold 0 pwl(0 {vdd} {stop} {vdd} {stop + edge} 0)
vrst rst 0 pwl(0 0 {reset_close} 0 {reset_close + edge} {integrator_reset_gate} {release} {integrator_reset_gate}
+ {release + edge} 0)

.include benches/integrator_dut.inc

* no drive and no motional arm, because the phase changes set the arm ringing at fres by about 0.1 mV on out at
* 150 fF, too close to the settling band. Cp is in integrator_dut.inc.

* auto-zero starts where an integration ends, with out at vref and the gate at the level that it stored
.ic v(out)={integrator_vref} v(gate)={gate_start}

.control
set numdgt=10
save v(out) v(sense) v(gate)

* phase changes and their times, kept as text because vectors live in the plot of their run
set phases = ( az az_open rst_close hold_open rst_open )
let held = 2e-6
let beyond = held + 10e-9
let step = 0.1e-9
let gap_change = autozero_length
let close_change = gap_change + gap_length
let stop_change = close_change + unity_length
let release_change = stop_change + quarter
set changes = ( 0 $&gap_change $&close_change $&stop_change $&release_change )
set lengths = ( $&autozero_length $&gap_length $&unity_length $&quarter 0 )
set held_text = "$&held"
set beyond_text = "$&beyond"
set step_text = "$&step"

* sense's error reaches the level multiplied by Csense/Cf, so its band is a tenth of the others'
set nodes = ( out sense gate )
set bands = ( 0.1e-3 0.01e-3 0.1e-3 )

foreach setting 150 300 600
  alterparam s150 = 0
  alterparam s300 = 0
  alterparam s600 = 0
  alterparam s$setting = 1
  reset

  * the gate starts at the level that auto-zero stores, from its operating point
  op
  let gate_final = v(gate)
  set gate_text = "$&gate_final"
  alterparam gate_start = $gate_text

  * each phase is held in a run of its own that follows the sequence until then, and the run ends 10 ns before
  * the next change, so its last point is the value that the phase settles to; integration needs no hold
  foreach index 1 2 3 4 5
    set phase = $phases[$index]
    set change_text = $changes[$index]
    if $index < 5
      alterparam held_$phase = $beyond_text
    end
    reset
    let finish = $change_text + $lengths[$index] + $held_text
    set finish_text = "$&finish"
    tran $step_text $finish_text 0 $step_text

    * settling from the start of the control edge, the step and overshoot from its end, where the edge's own
    * kick is complete
    let after = $change_text + edge
    set after_text = "$&after"
    foreach place 1 2 3
      set node = $nodes[$place]
      let trace = v($node)
      let final = trace[length(trace) - 1]
      let outside = (time ge $change_text) * (abs(trace - final) gt $bands[$place])
      let last = vecmax(time * outside)
      let settle = (last - $change_text) * (last gt $change_text) * 1e9
      meas tran start FIND v($node) AT=$after_text
      let direction = 2 * (final ge start) - 1
      let overshoot = vecmax((time ge $after_text) * (trace - final) * direction) * 1e3
      let jump = (final - start) * 1e3
      echo "settle_{$phase}_{$node}_{$setting}_ns = $&settle"
      echo "overshoot_{$phase}_{$node}_{$setting}_mv = $&overshoot"
      echo "step_{$phase}_{$node}_{$setting}_mv = $&jump"
    end

    * residuals 1 ps before az opens and before the reset opens, against the held phase's last point
    if $index = 1
      let at = $changes[2] - 1e-12
      set at_text = "$&at"
      let gate_trace = v(gate)
      let gate_deviation = (gate_trace - gate_trace[length(gate_trace) - 1]) * 1e3
      meas tran gate_residual FIND gate_deviation AT=$at_text
      echo "residual_az_gate_{$setting}_mv = $&gate_residual"
    end
    if $index = 4
      let at = $changes[5] - 1e-12
      set at_text = "$&at"
      let sense_trace = v(sense)
      let sense_deviation = (sense_trace - sense_trace[length(sense_trace) - 1]) * 1e3
      let drop = v(out) - v(sense)
      let drop_deviation = (drop - drop[length(drop) - 1]) * 1e3
      meas tran sense_residual FIND sense_deviation AT=$at_text
      meas tran drop_residual FIND drop_deviation AT=$at_text
      echo "residual_rst_sense_{$setting}_mv = $&sense_residual"
      echo "residual_rst_out_sense_{$setting}_mv = $&drop_residual"
    end
    if $index < 5
      alterparam held_$phase = 0
    end
  end
end
.endc
.end
