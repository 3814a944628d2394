integrator switched from auto-zero into integration, with a sine at fres on sense or on vdd
.csparam fres = {resonator_fres}
.csparam integrate = {integrate}
.csparam cycles = {cycles}
.save v(out) v(vdd)

.control
set numdgt=10
let period = 1 / fres
let step = period / 200
let stop = integrate + cycles * period
tran $&step $&stop 0 $&step
echo "fres_hz = $&fres"
echo "integrate_s = $&integrate"
set wr_singlescale
set wr_vecnames
wrdata switched.dat v(out) v(vdd)
.endc
.end
