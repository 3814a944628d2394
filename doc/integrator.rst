Integrator
==========

The integrator turns the motional current of the resonator into a voltage on a feedback capacitor of the bank. It
is an auto-zeroed amplifier with a single NMOS gain device, M1, whose gate sits behind CAZ. NMOS and PMOS cascodes
raise its output resistance, and a PMOS current source mirrored from a diode on vdd is its load. The feedback bank
of doc/feedback_bank.rst sits between sense and the output side, and its top plates are on sense. The block is
sized by ``make size`` and is held on the schematic until its layout exists.

Circuit
-------

M1's source is on vss and its drain on the NMOS cascode, whose gate is on vref, so the cascode costs no current.
ibias flows from vdd through the mirror diode and a second, stacked diode into the ibias port. The stacked diode's
gate and drain are the ibias port, which biases the PMOS cascode. The load is the mirror diode repeated N times.
A MIM capacitor from the mirror node to vdd keeps the load's gate-source voltage steady at fres.

The reset, auto-zero and hold switches are NMOS devices with their bodies on vss, and no PMOS well or gate driven
from vdd touches the gate or sense nets. Each group of the bank has a transmission gate from its bottom plate to
out and one to vref, with a local inverter for the complement of its select, so an unselected group loads sense
from vref. CAZ has its top plate on the gate, where its bottom plate's parasitic to the substrate would cost
loop gain, and the decoupling capacitor has its top plate on the mirror node.

============  ==================================================================================
port          function
============  ==================================================================================
sense         virtual ground, to the resonator and the bank's top plates
out           output, at vref during integration
gate          M1's gate, brought out so that benches can hold its integrate-phase state
vref          reference voltage, 1.65 V, and the NMOS cascode's gate
ibias         reference current sunk from the block, PTAT, 5.41 uA at 27 C
az, hold, rst auto-zero (gate to out), excitation hold (sense to vref) and reset (out to sense)
sel150 ...    bank selection, one port per setting of inputs/settings.toml
vdd, vss      3.3 V supply and ground
============  ==================================================================================

One measurement takes the states below. A control at vdd closes its switch.

==============  =====  =====  =====  ===========================================================
state           az     hold   rst    out
==============  =====  =====  =====  ===========================================================
auto-zero       on     on     off    at M1's gate-source voltage, while CAZ stores vref minus it
excitation      off    on     on     at vref, the drive current passing through the hold switch
Cp discharge    off    off    on     in unity gain, the OTA sinking the motional current
integration     off    off    off    at vref plus the integral of the current on Cf
==============  =====  =====  =====  ===========================================================

Sizes
-----

The sizes below are those of build/sizing/integrator.json written by ``make size`` on this revision, which
netlist/integrator.spice is built from. W is the total width over ng fingers.

==========  ======  ==========  =====  ====  ==================================================
device      type    W (um)      L      ng    role
==========  ======  ==========  =====  ====  ==================================================
m1          nmos    154.7       0.45   16    gain device
cascoden    nmos    11.8        1.0    2     cascode, gate on vref
cascodep    pmos    5.9         0.5    1     cascode, gate on the ibias port
load        pmos    56.7        1.0    7     current source, seven times the diode
diode       pmos    8.1         1.0    1     mirror diode on vdd
stack       pmos    27.1        0.5    3     stacked diode, drain and gate on the ibias port
reset       nmos    2.4         0.45   1     out to sense
autozero    nmos    2.0         0.45   1     gate to out
hold        nmos    99.5        0.45   10    sense to vref
bank_n      nmos    1.0         0.45   1     transmission gates of the bank, NMOS half
bank_p      pmos    2.0         0.45   1     transmission gates of the bank, PMOS half
inverter    n, p    1.0, 2.0    0.45   1     select complements
==========  ======  ==========  =====  ====  ==================================================

CAZ is a 48 um square cap_cmim (3.46 pF typical) and the decoupling capacitor a 30 um square (1.35 pF). With the
1:7 mirror M1 carries 37.9 uA at 27 C and the block draws 43.3 uA.

Sizer
-----

The sizer reads the settings, the resonator, the locked limits, the bank's extracted parasitics from
inputs/parasitics.toml and the gm/ID tables. For every candidate it finds each device's operating point by current
density from the tables, with the cascode nodes solved in a few passes, and builds a small-signal network of seven
nodes (out, sense, gate, the two cascode sources, the mirror node and the ibias port) with every device's
transconductances, conductances, intrinsic, overlap and junction capacitances. The network is solved at every
locked corner and at ibias of 0.9, 1 and 1.1 times its value.

The feedback factor takes Cf at the corner's CAP constants with the bank's extracted wiring, Cp, the unselected
groups, the bank's top-plate parasitic, the overlap and junction capacitance of the reset and hold switches, and
M1's input in series with CAZ, where M1's gate-drain capacitance counts with the Miller gain to the cascode node.
At tt the sizer prints these terms in fF:

=======  ======  =====  ==========  ========  ========  ==============  =======
setting  Cf      Cp     unselected  bank top  switches  M1 through CAZ  beta
=======  ======  =====  ==========  ========  ========  ==============  =======
150      153.6   5480   921.9       77.2      65.2      202.5           0.0219
300      307.1   5480   768.4       77.2      65.2      202.5           0.0437
600      614.8   5480   460.8       77.2      65.2      202.5           0.0875
=======  ======  =====  ==========  ========  ========  ==============  =======

T is the return ratio at M1's transconductance, 2.69 at -87.3 degrees for 150 fF at tt. The transimpedance figure
is taken from the closed network, because T/(1+T)/(j w Cf) leaves out the feedthrough from sense through Cf into
the output load and reads 1.1 % higher at 150 fF (0.901 against 0.892 at tt). Phase margin is found from T on a
grid refined by bisection, in the integrate state at 600 fF and in the reset and auto-zero states at every
setting. Supply rejection excites vdd in every element that touches it, each named by its term, so that the
shares of the load current, the bias node, the output junctions and the sense and gate nets can be printed
apart. Output noise sums the white and flicker drain noise of every device through the closed loop from 10 kHz to
20 MHz, with the flicker exponent that the kit's PSP parameters give (1.0 for the NMOS and 1.152 for the PMOS).
The supply current is ibias and the mirrored current.

The search is scipy's differential evolution with seed 20261221 and 60 generations of 84 candidates, over ibias,
N (4 to 8), M1's W and L, CAZ and the widths of the hold and reset switches. The cascodes and the two diodes take
fixed current densities. It minimises the supply current at tt with a margin on every binding row: 0.01 on each
zt, 5 degrees over 60 on phase margin, 3 dB on supply rejection, 5 uA on supply current, 0.2 mV on noise, 2 mV on
the level and 50 mV of saturation headroom on every device of the signal path. The search takes phase margin at
nominal ibias only, and the figures it writes take it at every scale. An infeasible specification ends with the
best margin of each row and writes nothing. The search is bounded and seeded, not exhaustive: the same model gave
a design of 40.8 uA at tt with 30 generations of 70 candidates, so the minimum found is not proven global.

Output level
------------

The level after ring-down follows the plan's formula. The release scheme is what keeps it within 15 mV.

The first attempt, one release delay for every die with a constant ibias of +/-10 %, fails on paper. With the
sizes above the sizer gives a residual of 42.0 mV at 150 fF, at ff_cbcs_2v97_85c with ibias 10 % low, of which
the gm term is 34.5 mV, 21.7 mV at 300 fF and 11.6 mV at 600 fF.

The second scheme trims the delay per die at 3.3 V and 27 C, with the same process and CAP corner, and takes a PTAT
ibias. The sizer's budget at each corner is the sum of the absolute drifts from the trim point of the gm term, the
reset switch's resistance term, its injected charge (half the channel charge) over Cf, the release delay (Cp times
the hold switch's resistance and the reset switch's turn-off for a 1 ns control edge) times I0/Cf, and leakage of
0.5 fA per um at 85 C, from the design review's probe. Half a trim step of 0.25 ns is added. The worst budget is
12.7 mV at 150 fF (ss_cwcs_2v97_85c, ibias 10 % high), of which injection is 5.1 mV, the switch resistance 4.3 mV,
the delay 2.6 mV and gm 1.1 mV. These figures are predictions only, because the ringdown bench is not built, so
the level rows stay open and mismatch is left out of the budget.

Holding sense at vref through a switch until release removes the gm term but brings its own. An NMOS hold switch of
one width did not meet 15 mV at both ss_cwcs_2v97_85c and ff_cbcs_3v63_0c in a behavioural probe, because the Ron
term and the injected charge have opposite signs and do not track. The present circuit releases from unity gain
with the hold switch already open, and the 99.5 um hold switch is sized for the drift of its delay, which costs
2.6 mV at 150 fF, against about 33 mV that the model gave for the 10 um switch of a first hand-sized design.

Results on the schematic
------------------------

The figures are from ``signoff run signoff/frontend.toml`` on this revision (build/signoff/frontend/spec/values.csv),
on the schematic, with the predictions of ``make compare``. Every row holds at every locked corner.

=================  ======  ======  ======  ======  ======  ======  =====  =====
corner             zt_150  zt_300  zt_600  psrr    psrr    psrr    idd    noise
                                           150     300     600     uA     mV
=================  ======  ======  ======  ======  ======  ======  =====  =====
tt                 0.928   0.967   0.983   39.4    45.1    50.9    43.1   0.547
ss_cwcs_2v97_85c   0.849   0.882   0.897   39.4    45.0    50.9    51.4   0.559
ss_cbcs_2v97_0c    1.018   1.068   1.089   37.9    43.5    49.3    39.3   0.575
ff_cbcs_3v63_0c    1.019   1.068   1.088   38.6    44.3    50.1    39.2   0.571
ff_cwcs_3v63_85c   0.849   0.882   0.896   40.2    45.9    51.8    51.3   0.553
ff_cbcs_2v97_85c   1.015   1.066   1.087   37.7    43.3    49.2    51.3   0.664
sf_cwcs_2v97_85c   0.849   0.882   0.897   39.5    45.2    51.1    51.3   0.560
fs_cbcs_3v63_0c    1.019   1.068   1.088   38.7    44.3    50.2    39.3   0.568
=================  ======  ======  ======  ======  ======  ======  =====  =====

The predictions lie 2.3 to 3.0 % below the measured zt, within 0.6 dB of the supply rejection, 0.3 to 0.7 % above
the supply current and 3.0 to 4.1 % below the noise. The zt and noise offsets come from the extracted bank
parasitics, which the sizer carries and the schematic benches do not: with the schematic bank in the model the
offsets at tt are -0.7 % in zt and +0.2 % in noise. The stretch rows print 37.7 to 40.2 dB of supply rejection at
150 fF, short of 40 dB at 7 of 8 corners, and 0.55 to 0.66 mV of noise, inside 1 mV.

The AC benches hold the integrate state as the design review's DR-2 asks: the voltage that the auto-zero operating
point stores on CAZ (1.041 V at tt) in series with 1 MH across CAZ, and 1 MH from out to sense. Out sits at
1.648 V in every AC bench at tt. Switched transients with real phases (auto-zero, reset, release of hold and
reset, then a sine of 30 nA into sense or 10 mV on vdd) in tests/test_transient.py give, on this revision:

=================  =======  =============  =============  ==================
corner             setting  zt switched    zt AC          psrr switched, AC
=================  =======  =============  =============  ==================
tt                 150      0.9278         0.9278         39.36, 39.41 dB
tt                 600      0.9831         0.9831         50.93, 50.94 dB
ss_cwcs_2v97_85c   150      0.8488         0.8488         39.22, 39.35 dB
ss_cwcs_2v97_85c   600      0.8971         0.8971         50.86, 50.90 dB
=================  =======  =============  =============  ==================

The 1 MH elements do not move the noise figure down to 10 kHz. Scaling them to 0.1 MH and 10 MH moves it by less
than 0.01 % at tt, while 1 kH moves it by 3.4 % (tests/test_noise_hold.py runs the noise bench at those values).

Limits of this revision
-----------------------

The output swing is short. The 150 fF ring-down swings out from 0.80 to 2.50 V, but with the NMOS cascode's gate on
vref and the PMOS pair under the stacked diode the amplifier keeps its gain only from about 0.9 to 1.9 V at 2.97 V
(the sizer's saturation estimate, and a probe that held zt_150 within 2 % from 0.95 to 2.1 V). The charge on sense
is conserved through a clipped swing, so what this costs the level is for the ringdown bench to show; the case is
listed in signoff/pending as unbuilt:case:output_swing.

The zt bench keeps only the resonator's Cp on sense, because its injected current stands for the motional
current. With the motional arm on sense as well, Rm at fres shunts part of the current, and zt_150 at
ss_cwcs_2v97_85c read 0.797 instead of 0.824 for an earlier sizing of the same topology.
