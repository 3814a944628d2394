Integrator
==========

The integrator turns the motional current of the resonator into a voltage on a feedback capacitor of the bank. It
is an auto-zeroed amplifier with a single NMOS gain device, M1, whose gate sits behind CAZ. NMOS and PMOS cascodes
raise its output resistance, and a PMOS current source mirrored from a diode on vdd is its load. The feedback bank
(see Feedback bank) sits between sense and the output side, and its top plates are on sense. The block is
sized by ``make size`` and is held on the schematic until its layout exists.

Circuit
-------

M1's source is on vss and its drain on the NMOS cascode, whose gate is on vref, so the cascode costs no current.
ibias is pushed into the port, where a cascoded NMOS diode pair receives it, and the matching cascoded NMOS
mirror sinks the same current from vdd through the mirror diode and a second, stacked PMOS diode. The stacked
diode's gate and drain bias the PMOS cascode. The load is the mirror diode repeated N times. A MIM capacitor from
the mirror node to vdd keeps the load's gate-source voltage steady at fres.

The port is received in an NMOS diode, and the sink is cascoded, because both the PMOS stack and the mirror node
must follow vdd at fres and no current drawn through the port's wire may reach them. With this circuit the wire
does not set the supply rejection. tests/test_bias_port.py runs the psrr bench on the schematic at
ss_cbcs_2v97_0c, the corner of the lowest psrr_150, with 1 aF, 50 fF and 0.5 pF from the port to vss, and
requires every figure above 26 dB and the three within 0.5 dB of each other. On this revision psrr_150 reads
30.12 dB with 1 aF and 30.09 dB with 0.5 pF. The circuits tried before are recorded under I-1 in Design review
record, Review of the integrator at schematic level.

The reset, auto-zero and hold switches are NMOS devices with their bodies on vss, and no PMOS well or gate driven
from vdd touches the gate or sense nets. Each group of the bank has a transmission gate from its bottom plate to
out and one to vref, with a local inverter for the complement of its select, so an unselected group loads sense
from vref. CAZ has its top plate on the gate, where its bottom plate's parasitic to the substrate would cost
loop gain, and the decoupling capacitor has its top plate on the mirror node.

=============  ==================================================================================
port           function
=============  ==================================================================================
sense          virtual ground, to the resonator and the bank's top plates
out            output, at vref during integration
gate           M1's gate, brought out so that benches can hold its integrate-phase state
vref           reference voltage, 1.65 V, and the NMOS cascode's gate
ibias          reference current pushed into the block, PTAT, 8.54 uA at 27 C, its wire 50 fF to vss
az, hold, rst  auto-zero (gate to out), excitation hold (sense to vref) and reset (out to sense)
sel150 ...     bank selection, one port per setting of inputs/settings.toml
vdd, vss       3.3 V supply and ground
=============  ==================================================================================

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

================  ======  ==========  =====  ====  ============================================
device            type    W (um)      L      ng    role
================  ======  ==========  =====  ====  ============================================
m1                nmos    134.0       0.45   14    gain device
cascoden          nmos    13.3        1.0    2     cascode, gate on vref
cascodep          pmos    6.7         0.5    1     cascode, gate on the stacked diode
load              pmos    63.5        1.0    10    current source, five times the diode
diode             pmos    12.7        1.0    2     mirror diode on vdd
stack             pmos    42.7        0.5    5     stacked diode, biases the PMOS cascode
receiver          nmos    21.3        1.0    3     diode that receives ibias
receiver_cascode  nmos    4.3         0.5    1     its cascode diode, on the port
sink              nmos    21.3        1.0    3     mirror of the receiver, sinks ibias from the stack
sink_cascode      nmos    4.3         0.5    1     its cascode, gate on the port
reset             nmos    1.9         0.45   1     out to sense
autozero          nmos    2.0         0.45   1     gate to out
hold              nmos    297.8       0.45   30    sense to vref
bank_n            nmos    1.0         0.45   1     transmission gates of the bank, NMOS half
bank_p            pmos    2.0         0.45   1     transmission gates of the bank, PMOS half
inverter          n, p    1.0, 2.0    0.45   1     select complements
================  ======  ==========  =====  ====  ============================================

CAZ is a 49.5 um square cap_cmim (3.68 pF typical) and the decoupling capacitor a 30 um square (1.35 pF). With the
1:5 mirror M1 carries 42.7 uA at 27 C, and the block draws ibias twice and the load, 59.8 uA.

Sizer
-----

The sizer reads the settings, the resonator, the locked limits, the bank's extracted parasitics from
inputs/parasitics.toml and the gm/ID tables. For every candidate it finds each device's operating point by current
density from the tables, with the cascode nodes solved in a few passes, and builds a small-signal network of ten
nodes (out, sense, gate, M1's drain, the PMOS cascode's source, the load's gate, the PMOS cascode's gate, the ibias
port, the receiving diode and the sink's drain) with every device's transconductances, conductances, intrinsic,
overlap and junction capacitances. The network is solved at every locked corner and at ibias of 0.9, 1 and 1.1
times its value. The transistors are entered once for each candidate and supply excitation, and each state and
setting adds its bank and switches to a copy.

The feedback factor takes Cf at the corner's CAP constants with the bank's extracted wiring, Cp, the unselected
groups, the bank's top-plate parasitic, the overlap and junction capacitance of the reset and hold switches, and
M1's input in series with CAZ, where M1's gate-drain capacitance counts with the Miller gain to the cascode node.
At tt the sizer prints these terms in fF:

=======  ======  =====  ==========  ========  ========  ==============  =======
setting  Cf      Cp     unselected  bank top  switches  M1 through CAZ  beta
=======  ======  =====  ==========  ========  ========  ==============  =======
150      153.6   5480   921.9       77.2      191.7     182.4           0.0216
300      307.1   5480   768.4       77.2      191.7     182.4           0.0432
600      614.8   5480   460.8       77.2      191.7     182.4           0.0864
=======  ======  =====  ==========  ========  ========  ==============  =======

The hand sum of these terms gives 0.0219 at 150 fF. The network's 0.0216 adds the Miller effect of M1's
gate-drain capacitance, which tests/test_integrator.py checks against a hand calculation within 0.5 %.

T is the return ratio at M1's transconductance, 2.88 at -87.5 degrees for 150 fF at tt. The transimpedance figure
is taken from the closed network, because T/(1+T)/(j w Cf) leaves out the feedthrough from sense through Cf into
the output load and reads 0.9 % higher at 150 fF (0.910 against 0.902 at tt).

Phase margin is found from T in the integrate state at 600 fF and in the reset and auto-zero states at every
setting, all in one solve. The first frequency where the magnitude of T falls through 1 is bracketed on four
frequencies from 100 kHz to 2 GHz and refined by five Illinois steps in the log of that magnitude against log f,
which is close to a straight line there. tests/test_search_figures.py holds the margins within 0.001 degree of a
97-point grid refined by 40 steps, and a probe of 256 random candidates at every corner found exactly one crossing
in that range in every state. The worst margins of this revision, over every corner and ibias scale, are 91.3
degrees in the integrate state, 77.5 degrees in the reset state and 78.6 degrees in the auto-zero state.

Supply rejection excites vdd in every element that touches it, each named by its term, so that the share of the
load current (the load's own gm and the mirror node's ripple, which cancel all but their difference) and that of
the output junctions can be printed apart. At tt the load current sets the supply rejection (32.6 dB for that
term alone at 150 fF, 31.3 dB in all with the extracted bank). tests/test_sizer_checks.py holds that share to a
hand figure from the load's gm, the ripple left on the load's gate and the loop's hold on out, within 1.5 dB. The
terms for the sense and gate nets are not modelled. No element of the network couples vdd to either net, and the
two terms stay unmodelled until the extracted couplings from vdd to sense and to the gate feed them, which needs
the integrator's layout.

Output noise sums the white and flicker drain noise of every device through the closed loop from 10 kHz to
20 MHz, with the flicker exponent that the kit's PSP parameters give (1.0 for the NMOS and 1.152 for the PMOS).
Every device's transfer to out comes from one solve of the transposed network, and the band is integrated by
Simpson's rule in log f on 17 frequencies, within 0.02 % of 4001 on the search's result and within 0.1 % on the
candidates of tests/test_search_figures.py. The supply current is ibias twice, into the port and through the PMOS
stack, plus the mirrored current.

The search is scipy's differential evolution with seed 20261221 over seven variables: ibias, N (4 to 8), M1's W
and L, CAZ and the widths of the hold and reset switches. The cascodes, the diodes and the receiving mirror take
fixed current densities. The population factor is 12, which gives 84 candidates, and scipy rounds this up to 128,
because its Sobol start needs a power of two. Each generation therefore evaluates 128 candidates in one call of
the objective. The sizes file records the run as ``generations`` (60) and ``candidates`` (7808), that is 61 calls
of 128, the first being the initial population.

The search minimises the supply current at tt with a margin on every binding row: 0.01 on each zt, 5 degrees over
60 on phase margin, 3 dB on supply rejection, 5 uA on supply current, 0.2 mV on noise, 2 mV on the level and 50 mV
of saturation headroom on every device of the signal path. It takes phase margin at nominal ibias only, and the
figures it writes take it at every scale. A row predicted past its limit ends the run with an error that names
each such row and its margin, and nothing is written. A row inside its limit but short of the margin is written,
named in the sizes file (``short_of_margin``) and printed as a warning. The search is bounded and seeded, not
exhaustive, and the minimum it finds is not proven global.

The sizer took 46.5 s of wall time and 2.88 GB at peak against 110.2 s and 2.89 GB before this revision's changes
to the search (whole-process medians of three runs each, in turn on one machine of 8 cores, 2026-12-22; the run
before was of commit fd6e298 with its compressed tables). That is 2.4 times faster with the same sizes, and
``make bench-size`` repeats the measurement. The speed-up came in three steps, each measured as the CPU time of
one generation's objective on 128 random candidates: 1.86 s at first, 1.51 s with the iterations of the operating
points asking the lookup for VGS alone, 0.87 s with the noise from the transposed system on 17 frequencies and the
phase margins refined by the Illinois method, and 0.75 s with the nominal scale sliced from the full evaluation,
the sense capacitance kept per setting and the transistors entered once per evaluation. The tables are stored
uncompressed, which cut their loading from 4.2 s to about 0.5 s. The five times asked of the search is not
reached. Of the 0.75 s left, the lookups of 31 operating points at 45 corner and scale columns take about 0.27 s
and the phase margins about 0.2 s, and every figure is needed at every candidate, corner and scale for the result
to stay the same. The search is still improving at its last generations (the best found changed at generation
52 of 60 in a run of the search with a callback on 2026-12-22), so fewer generations or candidates would
change the sizes. signoff/pending holds the row unbuilt:check:search_speed.

The sizes file holds two sets of predictions, one with the extracted bank that the design is sized for and one
with the schematic bank, and ``make compare`` holds each of signoff's figures to the set of its own netlist.

Output level
------------

After ring-down, out must settle within 15 mV of its reference at every corner (the level rows). The release
delay is trimmed per die at 3.3 V and 27 C, and ibias is PTAT, so the level moves only by what drifts between the
trim point and the corner. For each setting, locked corner and ibias scale the sizer takes every term below at
the corner and at its trim twin, the corner of the same process and CAP corner at 3.3 V and 27 C with the same
ibias scale, and sums the drifts as absolute values. The trim step is 0.25 ns, and the budget adds half of it,
0.125 ns, times the output's slope at release, I0/Cf::

    level = sum over the terms of |term(corner) - term(trim twin)| + 0.5 x 0.25 ns x I0/Cf

I0 is the drive's current amplitude, the drive voltage over Rm, and Cf is the group at the corner's CAP constants.
At tt, which is its own trim twin, the budget is the half step alone, 1.29 mV at 150 fF. The terms are those of
level_terms in src/fanlight/integrator/model.py, where s is the share of a change on sense that reaches M1's gate
through CAZ:

=========  ===========  ==================================================================================
term       150 fF (mV)  value
=========  ===========  ==================================================================================
injection  7.21         charge of the reset switch over Cf, 60 % of its gate charge with the overlaps over the
                        drive above threshold, and the overlap alone for the rest of the 1 ns edge
switch_r   5.47         I0 times the reset switch's resistance
gm         0.99         I0 Csense / (gm1 s Cf), the charge that sense carries onto Cf at release, because the
                        OTA in unity gain holds it I0/(gm1 s) from balance while it sinks the motional current
offset     0.75         the sense offset that integration starts from, because auto-zero stores the gate with
                        out at M1's gate-source voltage and at vref M1's drain and the load's output have moved
delay      0.65         I0/Cf times the release delay, Cp times the hold switch's resistance plus the time the
                        1 ns control edge takes to turn the reset switch off
autozero   0.34         charge of the auto-zero switch over CAZ s
leakage    0.00         leakage of the auto-zero switch, 0.5 fA per um at 85 C and half as much for every 10 C
                        lower, over two ring-down time constants (2 x 2 Lm/Rm), divided by beta CAZ
=========  ===========  ==================================================================================

The 150 fF column gives each term's largest drift over every corner and scale, from ``make size`` on this
revision (build/sizing/integrator.report). The budget at 150 fF is 13.65 mV at worst, at ss_cwcs_2v97_85c, inside
15 mV but short of the 13 mV that the sizer's 2 mV margin leaves, so the sizes file lists level_150 in
``short_of_margin``. The budgets at 300 and 600 fF are 10.0 and 8.2 mV. The search could not bring the 150 fF
budget inside 13 mV. It took a hold switch of 297.8 um, near its 300 um bound, and did not bring the supply
current down further, because the level's shortfall outweighs the current in its objective.

The sum of absolute drifts is conservative where the resistance and injection terms drift in opposite senses,
but it is not a bound: the ringdown bench measures more than the budget at ff_cbcs_2v97_85c (below). The budget
is unsigned, so ``make compare`` cannot hold it to the bench yet, and mismatch is left out of it.

Ring-down bench
~~~~~~~~~~~~~~~

benches/ringdown.sp runs the ring-down at schematic level. The motional arm of the resonator (Rm, Lm and Cm from
benches/resonator.inc) sits on sense beside Cp, and the drive stops at a rising zero crossing, where Lm carries no
current and Cm holds its swing I0/(w Cm). That swing is stepped in series with Cm at the stop, because an element's
initial condition holds only with uic, which would lose the amplifier's operating point, so the build-up of the
excitation is not simulated. The phase controls are sources at the supply's level with a 1 ns edge:

============  ================================================================================
time          event
============  ================================================================================
0             operating point in auto-zero, with the hold switch on and the reset off
200 ns        auto-zero ends
300 ns        the reset closes, so the OTA is in unity gain
500 ns        the drive stops at 0 V and the hold switch opens
+ T/4 + td    the reset opens at the peak of the motional current, plus the trimmed delay td
============  ================================================================================

The level is the mean of out over the last ten whole cycles of a run that lasts two decay times (2 x 2 Lm/Rm)
and ten cycles past the release, less vref and less the charge that the motional current still delivers after
each point of that window, divided by Cf. That charge comes from the current's running integral and, past the end
of the run, from the decay's own tail (2 a i + di/dt)/(a^2 + w^2), with a = Rm/(2 Lm). A shorter window cannot serve.
A probe of this circuit (2026-12-22, an earlier form of the bench at 200 mV and at 0 and 50 mV) found that the mean
of sense stays shifted by up to 95 uV for about two decay times after the release, which moves out's mean by up
to 7 mV at 150 fF in the first cycles, so a ten-cycle window after the release read -4.0 to +3.1 mV off the late
level. A run therefore takes about 9 s of CPU at a step of T/100 against the 4 s budgeted (signoff/pending,
unbuilt:check:ringdown_cost). tests/test_ringdown.py shows that halving the step moves the 150 fF level at tt by
less than 1 mV.

For each setting the bench first runs at 3.3 V and 27 C with td = 0, with ``option temp`` set after the last
``reset``, because ``reset`` brings back the deck's own temperature. It prints the PTAT bias current of that run
as a witness (8.5385 uA at 27 C, 10.19 uA at 85 C), which tests/test_ringdown.py checks at ss_cwcs_2v97_85c. The
code is the level over I0/Cf times the 0.25 ns step, rounded, with Cf at the run's own CAP corner from the kit's
cap_carea, and the sign that a later release raises the level. tests/test_ringdown.py holds I0/Cf to two runs at
tt 1 ns apart within 5 %. The code is then held at the corner's supply and temperature for a second run, except
at the trim point itself, where the level is the first run's less the code's step. The deck prints each
setting's code, the first run's level and level_err_150_mv, level_err_300_mv and level_err_600_mv.

The signoff run of this revision (2026-12-22, schematic, nominal ibias) gives, in mV:

=================  =======  =======  =======  ====================
corner             150 fF   300 fF   600 fF   codes (150/300/600)
=================  =======  =======  =======  ====================
tt                 +0.47    +0.09    +0.19    24, 25, 27
ss_cwcs_2v97_85c   -12.24   -8.36    -6.97    25, 26, 27
ss_cbcs_2v97_0c    -11.37   -5.90    -4.55    24, 25, 25
ff_cbcs_3v63_0c    +6.25    +4.51    +3.03    23, 25, 28
ff_cwcs_3v63_85c   +2.35    +1.96    +0.14    24, 27, 30
ff_cbcs_2v97_85c   -15.02   -9.15    -6.85    23, 25, 28
sf_cwcs_2v97_85c   -11.26   -8.97    -6.72    25, 25, 27
fs_cbcs_3v63_0c    +5.73    +4.93    +3.21    23, 25, 27
=================  =======  =======  =======  ====================

level_150 fails at ff_cbcs_2v97_85c by 0.02 mV and keeps less than 3 mV at the other 2.97 V corners, which the
row's own margin of 2 mV treats as too little once mismatch and extraction are added. The Monte Carlo rows at tt,
30 samples each trimmed in its own deck, span -2.64 to +2.27, -1.17 to +1.35 and -0.64 to +0.54 mV at three
sigma about their means. The level moves with
the supply more than with temperature (-11.4 to -15.0 mV at 2.97 V, +2.3 to +6.2 mV at 3.63 V), which points at
the reset switch, whose gate drive follows vdd. The attempts on this row are recorded in Design review record,
Ring-down at schematic level.

The sizer also gives a signed level after the trim (``level_after_trim`` in the sizes file and the report). It
takes each term at the release on the peak of the current into sense, with the gm and switch-resistance terms
below zero and the injection, delay and offset terms above, takes the code from the twin's level rounded to the
step, and holds it at the corner. With the schematic bank, ``make size`` of this revision gives at 150 fF, beside
the bench (mV):

=================  =========  =======
corner             predicted  bench
=================  =========  =======
tt                 +0.08      +0.47
ss_cwcs_2v97_85c   -9.98      -12.24
ss_cbcs_2v97_0c    -10.94     -11.37
ff_cbcs_3v63_0c    +7.19      +6.25
ff_cwcs_3v63_85c   +7.40      +2.35
ff_cbcs_2v97_85c   -12.20     -15.02
sf_cwcs_2v97_85c   -8.98      -11.26
fs_cbcs_3v63_0c    +10.05     +5.73
=================  =========  =======

Within 2 mV or 30 %, whichever is larger, the prediction misses the bench at ff_cwcs_3v63_85c and
fs_cbcs_3v63_0c at 150 fF, and at ff_cwcs_3v63_85c and ff_cbcs_2v97_85c at 600 fF, and it puts the untrimmed level
at tt at -52.8 mV against the bench's -63.5 mV (codes 20 and 24). The terms have not been compared with the bench
one at a time, so the prediction is not in ``make compare`` yet (signoff/pending, unbuilt:check:predictions).

The circuit releases from unity gain with the hold switch already open, and the hold switch is sized for the drift
of its delay. The release schemes and level models tried before this one are recorded in Design review record,
Earlier attempts.

Results on the schematic
------------------------

The figures are from ``signoff run signoff/frontend.toml --only spec`` on this revision
(build/signoff/frontend/spec/values.csv), on the schematic. Every row holds at every locked corner.

=================  ======  ======  ======  ======  ======  ======  =====  =====
corner             zt_150  zt_300  zt_600  psrr    psrr    psrr    idd    noise
                                           150     300     600     uA     mV
=================  ======  ======  ======  ======  ======  ======  =====  =====
tt                 0.937   0.971   0.985   32.1    37.8    43.7    59.5   0.867
ss_cwcs_2v97_85c   0.856   0.886   0.899   31.9    37.6    43.5    70.9   0.880
ss_cbcs_2v97_0c    1.029   1.073   1.091   30.1    35.8    41.6    54.1   0.914
ff_cbcs_3v63_0c    1.031   1.073   1.091   31.6    37.3    43.2    54.3   0.906
ff_cwcs_3v63_85c   0.857   0.886   0.898   33.2    38.9    44.8    71.0   0.871
ff_cbcs_2v97_85c   1.027   1.071   1.090   30.9    36.6    42.4    70.9   1.054
sf_cwcs_2v97_85c   0.856   0.886   0.898   32.4    38.1    44.0    70.9   0.880
fs_cbcs_3v63_0c    1.031   1.073   1.091   31.5    37.2    43.0    54.3   0.904
=================  ======  ======  ======  ======  ======  ======  =====  =====

Beside these, ``make compare`` gives the sizer's schematic-bank predictions within 0.9 % in zt, 1.2 dB in supply
rejection, 0.6 % in supply current and 1.3 % in noise. The predictions with the extracted bank, which the search
sizes against, lie 2.5 to 4.2 % below the measured zt, because the extracted groups are 2.3 % larger and carry
their top- and bottom-plate parasitics. The 40 dB stretch rows of supply rejection are missed at every corner at
150 and 300 fF and met at 600 fF, and the 1 mV stretch row of noise is missed at ff_cbcs_2v97_85c (1.054 mV).

The noise comes mostly from the bias branch: at tt the receiving mirror gives 0.48 mV each for the receiver and the
sink, the mirror diode 0.36 mV, M1 0.30 mV and the load 0.21 mV. The 1:5 mirror carries the bias branch's noise
into the load.

The AC benches hold the integrate state as DR-2 asks (Design review record, First review): the voltage that the
auto-zero operating point stores on CAZ (1.029 V at tt) in series with 1 MH across CAZ, and 1 MH from out to
sense. Out sits at 1.648 V in every AC bench at tt. Switched transients with real phases (auto-zero, reset,
release of hold and reset, then a sine of 30 nA into sense or 10 mV on vdd) in tests/test_transient.py give, on
this revision:

=================  =======  =============  =============  ==================
corner             setting  zt switched    zt AC          psrr switched, AC
=================  =======  =============  =============  ==================
tt                 150      0.9369         0.9369         32.09, 32.10 dB
tt                 600      0.9853         0.9853         43.70, 43.70 dB
ss_cwcs_2v97_85c   150      0.8564         0.8564         31.87, 31.91 dB
ss_cwcs_2v97_85c   600      0.8989         0.8990         43.51, 43.52 dB
=================  =======  =============  =============  ==================

The 1 MH elements do not move the noise figure down to 10 kHz. tests/test_noise_hold.py runs the noise bench at
tt with them at 1 kH, 0.1 MH, 1 MH and 10 MH, and requires the figures at 0.1 and 10 MH within 0.1 % of the one at
1 MH and the one at 1 kH more than 2 % above it. On this revision 0.1 MH moves the figure by 0.01 % and 10 MH
leaves it unchanged in five digits, while 1 kH raises it by 4.2 % (0.903 against 0.867 mV).

Limits of this revision
-----------------------

The output swing may be short. The ring-down starts with an amplitude A0 = I0/(2 pi fres Cf) about vref, with Cf
at the corner's CAP constants. The sizer sets A0 beside the room that its saturation estimate (2 ID/gm with a
floor of 0.1 V on the NMOS and PMOS cascodes) leaves between vref and the nearer end of the range, at every corner
and scale, and prints the worst margin in the report and the sizes file (swing). A setting whose 2 A0 exceeds the
supply at any corner is refused before the search, with the setting, the corner and both figures. A swing past
the saturated range is a warning, because the charge on sense is conserved through a clipped swing and what the
clipping costs the level is for the ringdown bench to show. The run of ``make size`` for this revision gives:

=======  ======  ======  ========  ================
setting  A0 (V)  room    margin    worst corner
=======  ======  ======  ========  ================
150      0.921   0.240   -0.681    ss_cbcs_2v97_0c
300      0.461   0.240   -0.221    ss_cbcs_2v97_0c
600      0.230   0.240   +0.010    ss_cbcs_2v97_0c
=======  ======  ======  ========  ================

The room is set at the high end, where the PMOS load and cascode under the stacked diode leave out at most
1.89 V at ss_cbcs_2v97_0c and ibias x 1.1, while the low end there is at 0.84 V. tests/test_swing.py holds A0 to a hand figure and has the cases just past and just inside each of the
two limits.

The clipping costs the level too little to bind the swing. A probe of this circuit at 150 fF (2026-12-22, the
ring-down from the drive stop with an ideal release, at the four 2.97 V locked corners and at tt, with runs at 0
and 50 mV of drive beside the 200 mV one) found out swinging from 0.72 to 2.42 V. The PMOS cascode left
saturation by up to 0.34 V at ss_cbcs_2v97_0c, and the NMOS cascode by up to 0.16 V at ff_cbcs_2v97_85c, while M1
and the load stayed saturated. The level after the ring-down departed from the linear figure (the 0 mV level plus
four times the step to 50 mV) by 0.56 to 0.94 mV at the 2.97 V corners against 0.69 mV at tt, where almost nothing
clips, and the level was a smooth quadratic in the drive with no kink. Sense peaked 5.6 to 6.4 mV from its rest,
1.4 to 2.7 % more than linear. The swing therefore stays a warning and the bias is kept as it is.

The zt bench keeps only the resonator's Cp on sense, because its injected current stands for the motional
current. With the motional arm on sense as well, Rm at fres shunts part of the current and zt reads lower. A probe
of an earlier sizing is recorded in Design review record, Earlier attempts.
