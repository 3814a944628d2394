.param s150=1 s300=0 s600=0 az_on=1 hold_on=1 rst_on=0 held_caz=0 held_link=0 stored=0 supply_ac=0 input_ac=0 ibias_scale=1
.param hold_inductance=1e6

vdd vdd 0 dc {vdd} ac {supply_ac}
.include benches/integrator_dut.inc

* controls follow vdd when asserted, but the reset's, which comes from a regulated level
eaz az 0 vdd 0 {az_on}
ehold hold 0 vdd 0 {hold_on}
vrst rst 0 dc {rst_on * integrator_reset_gate}

iin 0 sense dc 0 ac {input_ac}

* held integrate state: the voltage that auto-zero stores on CAZ in series with 1 MH across CAZ, and out joined
* to sense through 1 MH; both stay open for the auto-zero operating point that gives the stored voltage, and the
* reset state keeps only the first
vheld sense held1 {stored}
lheld held1 held2 {hold_inductance}
rheld held2 gate {held_caz > 0.5 ? 1e-3 : 1e16}
llink out link1 {hold_inductance}
rlink link1 sense {held_link > 0.5 ? 1e-3 : 1e16}
