* the level after the ring-down: the mean of out over the last whole cycles, less vref and less the charge that
* the motional current still delivers after each point of the window, from its running charge and the tail of
* its decay beyond the run, (2 a i + di/dt)/(a^2 + w^2)
let period = 1 / fres
let omega = 2 * pi * fres
let decay = 1 / tau
let finish = $finish_text
let from = finish - 10 * period
let cf = cf$setting
meas tran out_mean AVG v(out) from=$&from to=$&finish
let charge = integ(i(vcharge))
let current_slope = deriv(i(vcharge))
meas tran charge_mean AVG charge from=$&from to=$&finish
meas tran charge_end FIND charge AT=$&finish
meas tran current_end FIND i(vcharge) AT=$&finish
meas tran slope_end FIND current_slope AT=$&finish
let tail = (2 * decay * current_end + slope_end) / (decay ^ 2 + omega ^ 2)
let level = out_mean - reference - (charge_end + tail - charge_mean) / cf
