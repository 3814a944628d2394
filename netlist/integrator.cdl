* written by python -m fanlight.netlist (make netlist); generated, do not edit
* integrator from build/sizing/integrator.json, view for the kit's KLayout LVS with device elements
.subckt integrator_amp gate out vref ibias vdd vss

* gain device and cascodes
Mm1 drain1 gate vss vss sg13_hv_nmos w=155.3u l=0.45u ng=16
Mcascoden out vref drain1 vss sg13_hv_nmos w=11.6u l=1u ng=2
Mcascodep out bias source2 vdd sg13_hv_pmos w=5.8u l=0.5u ng=1
Mload source2 pbias vdd vdd sg13_hv_pmos w=56u l=1u ng=8

* bias branch: ibias into a cascoded nmos mirror, its output into the pmos stack, and the load at 1:8
Mreceiver receive receive vss vss sg13_hv_nmos w=11.6u l=1u ng=2
Mreceivercascode ibias ibias receive vss sg13_hv_nmos w=2.3u l=0.5u ng=1
Msink sink receive vss vss sg13_hv_nmos w=11.6u l=1u ng=2
Msinkcascode bias ibias sink vss sg13_hv_nmos w=2.3u l=0.5u ng=1
Mdiode pbias pbias vdd vdd sg13_hv_pmos w=7u l=1u ng=1
Mstack bias bias pbias vdd sg13_hv_pmos w=23.3u l=0.5u ng=3
Cdecouple pbias vdd cap_cmim w=30u l=30u
.ends integrator_amp

.subckt integrator sense out gate vref ibias az hold rst sel150 sel300 sel600 vdd vss

* amplifier, laid out and signed off as a cell of its own
xamp gate out vref ibias vdd vss integrator_amp

* offset storage and phase switches
Ccaz gate sense cap_cmim w=50u l=50u
Mreset out rst sense vss sg13_hv_nmos w=3.8u l=0.45u ng=1
Mautozero gate az out vss sg13_hv_nmos w=2u l=0.45u ng=1
Mhold sense hold vref vss sg13_hv_nmos w=16.1u l=0.45u ng=2

* feedback bank and group selection
* the switch to vref is an nmos alone, because a pmos there would carry vref through its junctions into vdd
* while vdd is below vref
xbank sense bottom150 bottom300 bottom600 vss feedback_bank

Minverter150n sel150_b sel150 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Minverter150p sel150_b sel150 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mout150n bottom150 sel150 out vss sg13_hv_nmos w=1u l=0.45u ng=1
Mout150p bottom150 sel150_b out vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mvref150n bottom150 sel150_b vref vss sg13_hv_nmos w=1u l=0.45u ng=1

Minverter300n sel300_b sel300 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Minverter300p sel300_b sel300 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mout300n bottom300 sel300 out vss sg13_hv_nmos w=1u l=0.45u ng=1
Mout300p bottom300 sel300_b out vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mvref300n bottom300 sel300_b vref vss sg13_hv_nmos w=1u l=0.45u ng=1

Minverter600n sel600_b sel600 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Minverter600p sel600_b sel600 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mout600n bottom600 sel600 out vss sg13_hv_nmos w=1u l=0.45u ng=1
Mout600p bottom600 sel600_b out vdd sg13_hv_pmos w=2u l=0.45u ng=1
Mvref600n bottom600 sel600_b vref vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends integrator

