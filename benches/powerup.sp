integrator power-up from a vdd ramp with vref present, at the 150 fF setting

.include build/benches/resonator.inc
.include build/benches/integrator.inc
.param ibias_scale=1
.param ramp=10u first=0 late=0 kick=0 kick_high=0 reset_at=40u release_at=50u finish=60u
.csparam ramp = {ramp}
.csparam reset_at = {reset_at}
.csparam release_at = {release_at}
.csparam finish = {finish}

* vdd ramps from 0 to the corner's supply
vfraction fraction 0 dc 0 pwl(0 0 {ramp} 1)
evdd vdd 0 fraction 0 {vdd}
vref vref 0 {integrator_vref}

* the chip's bias mirror needs about 0.2 V to vdd, so its current fades as the port nears vdd
* with late above 0 the bias is off until then
bbias vdd ibias i = {integrator_ibias * ibias_scale} * (temper + 273.15) / 300.15 * v(bias_on)
+ * tanh(max(v(vdd, ibias), 0) / 0.05)
vbias_on bias_on 0 pwl(0 {late > 0 ? 0 : 1} {late + 1n} {late > 0 ? 0 : 1} {late + 1u} 1)
cport ibias 0 {integrator_port}

* controls follow vdd, and the reset's regulated level cannot rise above it
* auto-zero and hold are asserted from first, open at reset_at, and the reset then closes until release_at
esel150 sel150 0 vdd 0 1
esel300 sel300 0 vdd 0 0
esel600 sel600 0 vdd 0 0
vazwave azwave 0 pwl(0 {first > 0 ? 0 : 1} {first + 1n} {first > 0 ? 0 : 1} {first + 11n} 1 {reset_at} 1
+ {reset_at + 10n} 0)
vrstwave rstwave 0 pwl(0 0 {reset_at + 20n} 0 {reset_at + 30n} 1 {release_at} 1 {release_at + 10n} 0)
baz az 0 v = v(vdd) * v(azwave)
bhold hold 0 v = v(vdd) * v(azwave)
brst rst 0 v = min(v(vdd), {integrator_reset_gate}) * v(rstwave)

xdut sense out gate vref ibias az hold rst sel150 sel300 sel600 vdd 0 integrator

cfeedthrough drive sense {resonator_cp}
vdrive drive 0 0
cload out 0 {integrator_load}

* out held at vdd (kick_high 1) or at vss through 1 kOhm until 2 us after the ramp, for another start
vkickwave kickwave 0 pwl(0 {kick} {ramp + 2u} {kick} {ramp + 2.01u} 0)
ekickrail kickrail 0 vdd 0 {kick_high}
skick out kickrail kickwave 0 kickswitch
.model kickswitch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* the runs differ by the charge that the switches leave on sense, which a reltol of 1e-4 spread by 3.6 mV at
* fs_cbcs_3v63_0c (out pulled to either rail), against 0.018 mV at 1e-5
* the operating point at vdd 0, where most nets float behind open switches, needs more than 100 iterations
.option reltol=1e-5 itl1=500

.control
set numdgt=10
set spread_text = "0"
set idd_spread_text = "0"

* vdd ramped over 1 ms in auto-zero first, so that charging the nets to vref takes under 30 nA and what vref
* still gives is conduction
alterparam ramp = 1m
alterparam reset_at = 2m
alterparam release_at = 3m
reset
tran 1u 1m 0 1u

* where the operating point at vdd 0 fails, ngspice starts from a transient op that leaves up to 1.6 uA on vref
* for the first nanosecond, so the first 20 ns are left out
let slow_current = abs(i(vref)) * (time ge 20n)
let slow_peak = vecmax(slow_current) * 1e6
echo "vref_slow_peak_ua = $&slow_peak"
let slow_quiet = vecmax(v(vdd) * (slow_current gt 1e-6))
echo "vref_slow_quiet_vdd_v = $&slow_quiet"
alterparam ramp = 10u
alterparam reset_at = 40u
alterparam release_at = 50u

* the ramp as the chip gives it, then four other starts: auto-zero asserted late, ibias late and out pulled to
* each rail through the ramp
foreach run ramp controls_late ibias_late out_high out_low
  alterparam first = 0
  alterparam late = 0
  alterparam kick = 0
  alterparam kick_high = 0
  strcmp is_it "$run" "controls_late"
  if $is_it = 0
    alterparam first = 20u
  end
  strcmp is_it "$run" "ibias_late"
  if $is_it = 0
    alterparam late = 20u
  end
  strcmp is_it "$run" "out_high"
  if $is_it = 0
    alterparam kick = 1
    alterparam kick_high = 1
  end
  strcmp is_it "$run" "out_low"
  if $is_it = 0
    alterparam kick = 1
  end
  reset
  tran 10n $&finish 0 20n

  let ramp_current = abs(i(vref)) * (time ge 20n) * (time le ramp)
  let peak = vecmax(ramp_current) * 1e6
  echo "vref_peak_{$run}_ua = $&peak"

  * each state's nets and supply current, the mean over the last microsecond of the state
  * the first run's are kept in the const plot, which every later plot can read
  foreach state autozero reset integrate
    let ends = finish
    strcmp is_it "$state" "autozero"
    if $is_it = 0
      let ends = reset_at
    end
    strcmp is_it "$state" "reset"
    if $is_it = 0
      let ends = release_at
    end
    let inside = (time ge ends - 1.1u) and (time le ends - 0.1u)
    foreach net out gate sense idd
      strcmp is_supply "$net" "idd"
      if $is_supply = 0
        let value = mean(-i(evdd) * inside) / mean(inside) * 1e6
        echo "idd_{$state}_{$run}_ua = $&value"
      else
        let value = mean(v($net) * inside) / mean(inside)
        echo "{$net}_{$state}_{$run}_v = $&value"
      end
      set value_text = "$&value"
      strcmp is_first "$run" "ramp"
      if $is_first = 0
        set here = $curplot
        setplot const
        let first_{$net}_{$state} = $value_text
        setplot $here
      else
        if $is_supply = 0
          let shift = abs(value - first_{$net}_{$state})
          if shift > $idd_spread_text
            set idd_spread_text = "$&shift"
          end
        else
          let shift = abs(value - first_{$net}_{$state}) * 1e3
          if shift > $spread_text
            set spread_text = "$&shift"
          end
        end
      end
    end
  end
end
echo "start_spread_mv = $spread_text"
echo "start_idd_spread_ua = $idd_spread_text"
.endc
.end
