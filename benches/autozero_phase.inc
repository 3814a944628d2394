* auto-zero operating point, for the voltage stored on CAZ
alterparam az_on = 1
alterparam hold_on = 1
alterparam rst_on = 0
alterparam held_caz = 0
alterparam held_link = 0
alterparam input_ac = 0
alterparam supply_ac = 0
reset
op
let stored_v = v(sense) - v(gate)
set stored_text = "$&stored_v"
alterparam stored = $stored_text
