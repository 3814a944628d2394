* integrate state held at the stored voltage
alterparam az_on = 0
alterparam hold_on = 0
alterparam rst_on = 0
alterparam held_caz = 1
alterparam held_link = 1
