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
requires every figure above 26 dB and the three within 0.5 dB of each other. On an earlier design, the one sized
before the reset's gate was moved to its regulated level (below), psrr_150 read 30.12 dB with 1 aF and 30.09 dB
with 0.5 pF, and the test has not been run again on this one. The circuits tried before are recorded under I-1
in Design review record, Review of the integrator at schematic level.

The reset, auto-zero and hold switches are NMOS devices with their bodies on vss, and no PMOS well or gate driven
from vdd touches the gate or sense nets. Each group of the bank has a transmission gate from its bottom plate to
out and an NMOS switch to vref, with a local inverter for the complement of its select, so an unselected group
loads sense from vref. The switch to vref has no PMOS half, because the p+ diffusion of one on vref conducts into
its n-well while vdd is below vref (Power-up). CAZ has its top plate on the gate, where its bottom plate's
parasitic to the substrate would cost loop gain, and the decoupling capacitor has its top plate on the mirror node.

The reset switch's gate is driven from a regulated 2.8 V level (reset_gate_v in inputs/settings.toml), below the
lowest supply of 2.97 V, and not from vdd. The release delay is trimmed at 3.3 V, and a gate that followed vdd
moved the switch's resistance, injected charge and turn-off with the supply between the trim point and the corner,
so the level at 150 fF went past its limit at a 2.97 V corner. The attempts that led to the regulated level are
recorded in Design review record, Ring-down at schematic level. The regulator is not part of the block. The
benches drive rst from an ideal source at that level and the sizer takes the switch's figures there, so no figure
in this document includes the regulator's own drift. The sizer refuses a level at or below vref or above the
lowest supply.

=============  ==================================================================================
port           function
=============  ==================================================================================
sense          virtual ground, to the resonator and the bank's top plates
out            output, at vref during integration
gate           M1's gate, brought out so that benches can hold its integrate-phase state
vref           reference voltage, 1.65 V, and the NMOS cascode's gate
ibias          reference current pushed into the block, PTAT, 4.70 uA at 27 C, its wire 50 fF to vss
az, hold       auto-zero (gate to out) and excitation hold (sense to vref), asserted at vdd
rst            reset (out to sense), asserted at the regulated 2.8 V level, never at vdd
sel150 ...     bank selection, one port per setting of inputs/settings.toml
vdd, vss       3.3 V supply and ground
=============  ==================================================================================

One measurement takes the states below. A control closes its switch when asserted.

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
m1                nmos    171.0       0.45   18    gain device
cascoden          nmos    11.8        1.0    2     cascode, gate on vref
cascodep          pmos    5.9         0.5    1     cascode, gate on the stacked diode
load              pmos    56.0        1.0    8     current source, eight times the diode
diode             pmos    7.0         1.0    1     mirror diode on vdd
stack             pmos    23.5        0.5    3     stacked diode, biases the PMOS cascode
receiver          nmos    11.8        1.0    2     diode that receives ibias
receiver_cascode  nmos    2.4         0.5    1     its cascode diode, on the port
sink              nmos    11.8        1.0    2     mirror of the receiver, sinks ibias from the stack
sink_cascode      nmos    2.4         0.5    1     its cascode, gate on the port
reset             nmos    4.5         0.45   1     out to sense
autozero          nmos    2.0         0.45   1     gate to out
hold              nmos    31.1        0.45   4     sense to vref
bank_n            nmos    1.0         0.45   1     bank switches to vref, NMOS half of those to out
bank_p            pmos    2.0         0.45   1     bank switches to out, PMOS half
inverter          n, p    1.0, 2.0    0.45   1     select complements
================  ======  ==========  =====  ====  ============================================

CAZ is a 49.5 um square cap_cmim (3.68 pF typical) and the decoupling capacitor a 30 um square (1.35 pF). With the
1:8 mirror M1 carries 37.6 uA at 27 C, and the block draws ibias twice and the load, 47.0 uA. The search took N to
the top of its range (8), CAZ just under its 50 um top, ibias near its 4 uA floor and a hold switch of 31.1 um,
about a tenth of its 300 um bound.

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
150      153.6   5480   921.9       77.2      22.8      220.8           0.0219
300      307.1   5480   768.4       77.2      22.8      220.8           0.0438
600      614.8   5480   460.8       77.2      22.8      220.8           0.0876
=======  ======  =====  ==========  ========  ========  ==============  =======

The hand sum of these terms gives 0.0223 at 150 fF. The network's 0.0219 adds the Miller effect of M1's
gate-drain capacitance, which tests/test_integrator.py checks against a hand calculation within 0.5 %.

T is the return ratio at M1's transconductance, 2.72 at -87.1 degrees for 150 fF at tt. The transimpedance figure
is taken from the closed network, because T/(1+T)/(j w Cf) leaves out the feedthrough from sense through Cf into
the output load and reads 1.2 % higher at 150 fF (0.902 against 0.892 at tt).

Phase margin is found from T in the integrate state at 600 fF and in the reset and auto-zero states at every
setting, all in one solve. The first frequency where the magnitude of T falls through 1 is bracketed on four
frequencies from 100 kHz to 2 GHz and refined by five Illinois steps in the log of that magnitude against log f,
which is close to a straight line there. tests/test_search_figures.py holds the margins within 0.001 degree of a
97-point grid refined by 40 steps, and a probe of 256 random candidates at every corner found exactly one crossing
in that range in every state. The worst margins of this revision, over every corner and ibias scale, are 91.8
degrees in the integrate state, 79.4 degrees in the reset state and 84.3 degrees in the auto-zero state.

Supply rejection excites vdd in every element that touches it, each named by its term, so that the share of the
load current (the load's own gm and the mirror node's ripple, which cancel all but their difference) and that of
the output junctions can be printed apart. At tt the load current sets the supply rejection (32.9 dB for that
term alone at 150 fF, 31.6 dB in all with the extracted bank). tests/test_sizer_checks.py holds that share to a
hand figure from the load's gm, the ripple left on the load's gate and the loop's hold on out, within 1.5 dB. The
terms for the sense and gate nets are not modelled. No element of the network couples vdd to either net, and the
two terms stay unmodelled until the extracted couplings from vdd to sense and to the gate feed them, which needs
the integrator's layout.

Output noise sums the white and flicker drain noise of every device through the closed loop from 10 kHz to
20 MHz, with the flicker exponent that the kit's PSP parameters give (1.0 for the NMOS and 1.152 for the PMOS).
Every device's transfer to out comes from one solve of the transposed network, and the band is integrated by
Simpson's rule in log f on 17 frequencies, within 0.02 % of 4001 on an earlier design's search result and within
0.1 % on the candidates of tests/test_search_figures.py. The supply current is ibias twice, into the port and
through the PMOS stack, plus the mirrored current.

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

On this revision ``short_of_margin`` is empty. zt_150 binds with 1.007 times its 0.01 of margin (0.810 at worst, at
ss_cwcs_2v97_85c and sf_cwcs_2v97_85c), psrr_150 keeps 1.13 times its 3 dB (29.38 dB at ss_cbcs_2v97_0c), and
every other row keeps at least 2.28 times its own margin (``margins`` in the sizes file).

On an earlier design the sizer took 46.5 s of wall time and 2.88 GB at peak against 110.2 s and 2.89 GB before
the changes to the search (whole-process medians of three runs each, in turn on one machine of 8 cores,
2026-12-22, the run before being of commit fd6e298 with its compressed tables). That is 2.4 times faster with the
same sizes. ``make bench-size`` repeats the measurement, and it has not been run again on this revision. The
speed-up came in three steps, each measured as the CPU time of one generation's objective on 128 random
candidates: 1.86 s at first, 1.51 s with the iterations of the operating
points asking the lookup for VGS alone, 0.87 s with the noise from the transposed system on 17 frequencies and the
phase margins refined by the Illinois method, and 0.75 s with the nominal scale sliced from the full evaluation,
the sense capacitance kept per setting and the transistors entered once per evaluation. The tables are stored
uncompressed, which cut their loading from 4.2 s to about 0.5 s. The five times asked of the search is not
reached. Of the 0.75 s left, the lookups of 31 operating points at 45 corner and scale columns take about 0.27 s
and the phase margins about 0.2 s, and every figure is needed at every candidate, corner and scale for the result
to stay the same. The search was still improving at its last generations on an earlier design (the best found
changed at generation 52 of 60 in a run of the search with a callback on 2026-12-22), so fewer generations or
candidates would change the sizes. signoff/pending holds the row unbuilt:check:search_speed.

The sizes file holds two sets of predictions, one with the extracted bank that the design is sized for and one
with the schematic bank, and ``make compare`` holds each of signoff's figures to the set of its own netlist.

Output level
------------

After ring-down, out must settle within 15 mV of its reference at every corner (the level rows). The release
delay is trimmed per die at 3.3 V and 27 C, and ibias is PTAT, so the level moves only by what drifts between the
trim point and the corner. For each setting, locked corner and ibias scale the sizer takes every term below at
the corner and at its trim twin, the corner of the same process and CAP corner at 3.3 V and 27 C with the same
ibias scale, and sums the drifts as absolute values. The code is taken from the twin's level over I0/Cf, while the
held delay raises the level by the corner's release slope S, a little less than I0/Cf, so the budget adds the
share of the twin's level that the code leaves. The trim step is 0.25 ns, and the budget adds half of it,
0.125 ns, times S::

    level = sum over the terms of |term(corner) - term(trim twin)|
            + |1 - S Cf / I0| x |L(trim twin)| + 0.5 x 0.25 ns x S

I0 is the drive's current amplitude, the drive voltage over Rm, Cf is the group at the corner's CAP constants and
L is the signed level before the trim, the sum of the terms in their senses below. At tt, which is its own trim
twin, only the last two parts remain, 2.43 mV at 150 fF and nominal ibias. The terms are those of level_terms in
src/fanlight/integrator/model.py, where s is the share of a change on sense that reaches M1's gate through CAZ.
The reset switch's figures are taken with its gate at reset_gate_v, and the other switches' with theirs at the
corner's vdd.

The gm and switch_r terms and S come from the sizer's network in the reset state at fres, with a unit current into
sense in place of the motional current. Its solution gives the impedances of sense (Zs) and of out (Zo) to that
current, and so takes in the load on out, which sinks part of the current. Csense is everything on sense but Cf,
as beta sees it. The loop's finite gain keeps a share of any charge on sense, so every charge that reaches Cf at
release is scaled by T0/(1 + T0), where T0 is the return ratio in the integrate state at 10 Hz. S is I0/Cf times
that share, less the part of the sense error that the delay turns onto Cf, because the error lags the current in
phase. It is 0.979 of I0/Cf at 150 fF at tt.

The sense column gives the way each term moves the level at a release on the peak of the current into sense
(LEVEL_SIGNS in the same file), which the signed level below uses and the budget does not:

=============  ======  ===========  ===============================================================================
term           sense   150 fF (mV)  value
=============  ======  ===========  ===============================================================================
release_slope  lowers  1.76         abs(1 - S Cf / I0) times the twin's level L, the part of L that a code taken
                                    from I0/Cf leaves after the trim
gm             lowers  1.17         T0/(1 + T0) I0 Csense Re(Zs) / Cf, the charge that sense carries onto Cf at
                                    release, because the OTA in unity gain holds it I0 Re(Zs) from balance at the
                                    current's peak while it sinks the motional current
offset         lowers  0.82         the sense offset that integration starts from. Auto-zero stores the gate with
                                    out at M1's gate-source voltage, and in unity gain out is at vref, so M1's
                                    drain and the load's output sit higher, M1 draws more current and its gate, and
                                    with it sense, settles lower
switch_r       lowers  0.46         T0/(1 + T0) I0 Re(Zs - Zo), the drop across the closed reset switch at the
                                    current's peak
autozero       raises  0.34         charge of the auto-zero switch over CAZ s
injection      raises  0.33         T0/(1 + T0) times the charge of the reset switch over Cf, 60 % of its gate
                                    charge with the overlaps over the drive above threshold, and the overlap alone
                                    for the rest of the 1 ns edge
turn_off       raises  0.09         T0/(1 + T0) I0/Cf times the time that the 1 ns falling edge takes to bring the
                                    reset switch's gate from its level down to vref plus the threshold, because a
                                    later turn-off lets more charge onto Cf
leakage        raises  0.07         T0/(1 + T0) times the current of the hold and reset switches' junctions on
                                    sense over Cf, and that of the auto-zero switch's on the gate over beta CAZ plus
                                    its share s over Cf, integrated to the middle of the ringdown bench's read
                                    (Leakage)
=============  ======  ===========  ===============================================================================

release_slope is the budget's own term and not one of level_terms. The signed level takes it through the held
code, and it lowers the level because the level before the trim is negative at every trim twin (-53.8 to
-68.2 mV at 150 fF on the bench). The hold switch gives no term. It opens at the drive stop, a quarter period
before the release, while the closed reset holds sense, so its Cp R delays nothing that the release sees.

The 150 fF column gives each term's largest drift over every corner and scale, from ``make size`` on this
revision (build/sizing/integrator.report). The reset switch's gate drive moves only with its threshold between
the trim point and the corner, so its terms are small. The largest term is the release slope's, because the code
is taken from I0/Cf and the level before the trim is large, and the next is gm. The budget at 150 fF is 6.26 mV
at worst, at ff_cbcs_2v97_85c, inside the 13 mV that the sizer's 2 mV margin leaves. The budgets at 300 and
600 fF are 3.83 and 2.70 mV, at the same corner.

The sum of absolute drifts is conservative where terms drift in opposite senses, but it is not a bound. On this
revision the bench's level (below) lies outside the budget of the extracted bank at nominal ibias at seven of the
24 corners and settings, by up to 0.66 mV (-6.18 mV against a budget of 5.52 mV at 150 fF at ff_cbcs_2v97_85c),
among them tt at 150 fF (-2.90 mV against 2.43 mV). The worst budget at 150 fF, 6.26 mV over the ibias scales, still
lies above the bench's worst level. The budget is unsigned, so ``make compare`` holds the signed level after the
trim (below) to the bench instead, and mismatch is left out of the budget.

Ring-down bench
~~~~~~~~~~~~~~~

benches/ringdown.sp runs the ring-down at schematic level. The motional arm of the resonator (Rm, Lm and Cm from
benches/resonator.inc) sits on sense beside Cp, and the drive stops at a rising zero crossing, where Lm carries no
current and Cm holds its swing I0/(w Cm). That swing is stepped in series with Cm at the stop, because an element's
initial condition holds only with uic, which would lose the amplifier's operating point, so the build-up of the
excitation is not simulated. The phase controls are sources with a 1 ns edge, az and hold at the supply's level
and rst at reset_gate_v:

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
A probe of an earlier design (2026-12-22, an earlier form of the bench at 200 mV and at 0 and 50 mV) found that
the mean of sense stays shifted by up to 95 uV for about two decay times after the release, which moves out's mean
by up to 7 mV at 150 fF in the first cycles, so a ten-cycle window after the release read -4.0 to +3.1 mV off the
late level. Each transient is therefore long at a step of T/100. The deck prints ngspice's ``rusage time`` after
every transient, and a run of it at tt from this revision (2026-12-22, on a machine of 8 cores that was running
other work) gave 7.88, 8.63, 11.38, 9.65, 10.15 and 8.49 s of analysis time for the trim and held runs at 150, 300
and 600 fF in turn, against the 4 s budgeted for one (signoff/pending, unbuilt:check:ringdown_cost).
tests/test_ringdown.py shows that halving the step moves the trim run's level at tt by less than 1 mV at every
setting.

For each setting the bench first runs at 3.3 V and 27 C with td = 0, with ``option temp`` set after the last
``reset``, because ``reset`` brings back the deck's own temperature. It prints the PTAT bias current of that run
as a witness (4.7033 uA at 27 C, where the deck's own 85 C would give 5.61 uA), which tests/test_ringdown.py
checks against the sizes file's ibias at ss_cwcs_2v97_85c. The code is the level over I0/Cf times the 0.25 ns
step, rounded, with Cf at the run's own CAP corner from the kit's cap_carea, and the sign that a later release
raises the level. The code is then held at the corner's supply and temperature for a second run at every corner,
the trim point included. The held delay raises the level by the release slope, about 2 % less than I0/Cf, so even
at the trim point the level is not the first run's plus the code times the step times I0/Cf. At tt and 150 fF
that sum gives -1.30 mV, where the held run reads -2.90 mV. The deck prints each setting's code, the first run's
level and level_err_150_mv, level_err_300_mv and level_err_600_mv.

tests/test_ringdown.py holds the slope of two runs at tt and 150 fF, 1 ns apart, to the model's release slope
within 1 % and below 0.99 of I0/Cf. At every setting it holds the held run at the trim point to the first run's
level plus the code times the step times the model's release slope, within 0.5 mV.

The signoff run of this revision (2026-12-22, schematic, nominal ibias) gives, in mV:

=================  =======  =======  =======  ====================
corner             150 fF   300 fF   600 fF   codes (150/300/600)
=================  =======  =======  =======  ====================
tt                 -2.90    -0.96    -0.49    22, 24, 27
ss_cwcs_2v97_85c   -4.60    -3.02    -2.21    24, 26, 30
ss_cbcs_2v97_0c    -3.35    -0.76    -0.14    23, 25, 28
ff_cbcs_3v63_0c    -2.10    +0.81    +1.04    21, 24, 28
ff_cwcs_3v63_85c   -4.49    -2.44    -1.86    22, 25, 30
ff_cbcs_2v97_85c   -6.18    -2.98    -2.68    21, 24, 28
sf_cwcs_2v97_85c   -2.96    -2.06    -2.18    24, 26, 29
fs_cbcs_3v63_0c    -0.38    -0.64    +0.88    22, 23, 27
=================  =======  =======  =======  ====================

Every level row is met at every locked corner. The worst level is -6.18 mV at 150 fF at ff_cbcs_2v97_85c, which
leaves 8.82 mV to the 15 mV limit. At 300 fF the worst is -3.02 mV at ss_cwcs_2v97_85c and at 600 fF -2.68 mV at
ff_cbcs_2v97_85c, with 11.98 and 12.32 mV left. At 150 fF the 85 C corners read -2.96 to -6.18 mV and the 0 C
corners -0.38 to -3.35 mV. The Monte Carlo rows at tt, 30 samples each trimmed in its own deck, lie within -4.44
to +0.72, -1.76 to +0.09 and -0.88 to +0.26 mV at three sigma about their means. The spare at the worst corner
covers the sizer's 2 mV margin and that spread together, and nothing here is extracted.

The sizer also gives a signed level after the trim (``level_after_trim`` in the sizes file, and in the report for
the extracted bank with its codes). It takes each term at the release on the peak of the current into sense, in
the sense of the budget's table, takes the code from the twin's level and I0/Cf, rounded to the step, and holds it
at the corner, where the held delay raises the level by the corner's release slope. With the schematic bank,
``make size`` of this revision predicts (mV):

=================  =======  =======  =======
corner             150 fF   300 fF   600 fF
=================  =======  =======  =======
tt                 -1.42    -0.05    0.00
ss_cwcs_2v97_85c   -3.26    -1.95    -1.29
ss_cbcs_2v97_0c    -1.01    -1.16    -0.52
ff_cbcs_3v63_0c    -2.04    -0.23    +0.69
ff_cwcs_3v63_85c   -2.83    -1.97    -0.95
ff_cbcs_2v97_85c   -4.60    -2.70    -1.75
sf_cwcs_2v97_85c   -3.22    -1.80    -1.68
fs_cbcs_3v63_0c    -1.33    +0.46    +0.64
=================  =======  =======  =======

``make compare`` holds these to the bench's levels (ringdown.level_err_150_mv and the like among the sizes file's
predictions) within the larger of 2 mV and 30 % of the bench's level. With this revision's sizes and signoff run
every prediction is inside but one, 150 fF at ss_cbcs_2v97_0c, where the model reads -1.01 mV against the bench's
-3.35 mV, 2.34 mV high. signoff/compare_misses.toml lists that miss, so ``make compare`` passes while the row
unbuilt:check:predictions in signoff/pending keeps it open, and a listed miss that comes inside its bound fails.
At 150 fF the model reads above the bench at six of the eight corners, by up to 1.66 mV (ff_cwcs_3v63_85c) besides
the miss, and at 300 and 600 fF it lies within 1.10 and 0.94 mV of the bench. The sizes file holds no codes for
the schematic bank, so the predicted codes are not set beside the bench's.

The circuit releases from unity gain with the hold switch already open, a quarter period before the release, so
the hold switch's resistance does not reach the level. The release schemes and level models tried before this one
are recorded in Design review record, Earlier attempts.

Monte Carlo away from the trim point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked level_mc rows run at tt, which is also the trim point, so they measure mostly the trim step. Two rows
of this project's own configuration (signoff/frontend.toml, own_level_mc_150_2v97_85c and
own_level_mc_150_3v63_0c) hold a die trimmed at 3.3 V and 27 C at the two far ends of supply and temperature,
2.97 V with 85 C and 3.63 V with 0 C, with the limit and statistic of the locked rows, the mean and 3 sigma about it over 30
fixed-seed samples within 15 mV. Each sample searches its own code in its deck as the ringdown bench does. The rows
set the deck's parameter ringdown_setting to 150, so only the 150 fF setting is simulated, two transients per
sample. ``make crossings`` runs the same points at 300 and 600 fF.

The sizer gives each Monte Carlo point a mean and a sigma (``level_spread`` in the sizes file, and in the report).
The mean is the level of a die trimmed with an unrounded code. The sigma adds, as a root sum of squares, the trim
step as a uniform residual of one step of the release slope, the drift of the reset and auto-zero switches' terms
between the trim point and the point when their threshold is one Pelgrom sigma higher, and half the spread of M1's
current factor on the drift of the gm term, taken at 1.44 times the kit's Pelgrom figure (gm/ID tables,
Mismatch). M1's threshold is auto-zeroed, and the load mirror's spread is not modelled.
``make compare`` holds mean - 3 sigma and mean + 3 sigma to the two bounds that signoff reports for each row with
samples, within the larger of 2 mV and 30 %. The trim step is almost all of the sigma, 0.73 mV at 150 fF, and the
switches' and M1's parts are under 0.02 mV.

``signoff sim`` of the ringdown bench with 30 samples at each drift point (2026-12-22, this revision, schematic)
and the locked rows of the signoff run of this revision give, at 150 fF, in mV:

=================  ====================  =============  ====================  ====================
point              bounds, bench         sigma, bench   bounds, sizer         sigma, sizer
=================  ====================  =============  ====================  ====================
tt                 -4.44 to +0.72        0.86           -3.36 to +1.02        0.73
2.97 V, 85 C       -7.36 to -1.37        1.00           -5.24 to -0.86        0.73
3.63 V, 0 C        -4.38 to +1.72        1.02           -3.19 to +1.19        0.73
=================  ====================  =============  ====================  ====================

Every bound lies inside the 15 mV limit, the worst at -7.36 mV. The sizer's bounds are those of the extracted
bank, and ``make compare`` holds the schematic bank's to the bench. The bench's sigma is 1.2 to 1.4 times the
sizer's, so about 0.5 to 0.7 mV of spread in quadrature comes from mismatch that the model does not carry, and
the sizer's means lie 0.3 to 1.3 mV above the bench's. The search does not carry the spread in its level budget.

Terms against the bench
~~~~~~~~~~~~~~~~~~~~~~~

tests/test_level_terms.py compares the model's terms with the ringdown bench one at a time at tt and 150 fF,
before the trim (td = 0, the first run's level). A switch is made ideal by an sw element of 1 ohm that opens at
the start of its control edge, and Cp is cut to 1 aF. For the amplifier's own offset every switch is ideal, Cp is
cut and Cm's swing is not stepped in, so no motional current flows. A part's share is the full bench's level less
the level with that part changed. The test holds each share to the model's terms at tt with the schematic bank,
within the larger of 0.5 mV and 30 % of the bench's share. For the reset switch these are switch_r, injection and
turn_off together, for Cp the gm term less the gm term without Cp, and for the hold switch nothing. On this
revision's design it gives, in mV:

=================  ===========  ===========  =======
part changed       bench level  bench share  model
=================  ===========  ===========  =======
none (full bench)  -59.43
reset switch       -91.33       +31.90       +35.95
hold switch        -59.27       -0.17        0
auto-zero switch   -61.09       +1.66        +1.99
Cp                 +12.75       -72.18       -75.16
all, no drive      -3.47        -3.47        -0.55
=================  ===========  ===========  =======

The reset switch's terms read 13 % above the bench, the auto-zero switch's 20 % and Cp's 4 %, and the hold switch
adds nothing, as the model has it. The offset misses. With every switch ideal, no Cp and no drive the bench reads
-3.47 mV against the model's -0.55 mV, and that case is a strict xfail (signoff/pending,
unbuilt:case:level_offset). The model's terms at tt (offset -0.55, autozero +1.99, gm -93.15, switch_r -4.69,
injection +39.74 and turn_off +0.90 mV) sum to -55.76 mV against the bench's -59.43 mV, and most of the 3.7 mV is
that offset. The check runs at tt only, and the corners' drifts of the terms are held to the bench only through the
signed level after the trim.

Leakage
~~~~~~~

During integration the junctions on sense and on the gate leak to vss, and out rises by the charge that they take.
On sense these are the drain of the hold switch, whose inner diffusions face sense, and the source of the reset
switch. The bank's top plates are MIM, which the kit models without leakage, and its transmission gates sit on the
bottom plates. On the gate it is the drain of the auto-zero switch. The model takes the current on sense over Cf.
The loop holds the gate, so the charge that the gate loses moves sense by that charge over CAZ, and sense then
charges all of CAZ rather than the path through M1 that beta counts. The gate's current is therefore taken over
beta CAZ plus its share s over Cf. Both are scaled by T0/(1 + T0) and integrated from the release to the middle of
the ringdown bench's read, 194 cycles (98.29 us), because the bench reads the mean over the ten cycles that end at
the read time, 199 cycles (100.82 us) after the release. The two benches state the read time in the same line, and
read_time in src/fanlight/integrator/model.py gives the same time.

The figures per um of width are from one-device runs of sg13_hv_nmos at L 0.45 um with gate and body on vss and
both diffusions at the stated voltage, at the five processes. The model takes the largest at 85 C and halves it for
every 20 C lower:

==============  =======================  ============  =====  ========================
junction        geometry and bias        85 C (fA/um)  model  doubling from 27 C at tt
==============  =======================  ============  =====  ========================
single finger   W 4.5 um, ng 1, 1.65 V   5.21 to 5.88  5.9    18.5 C
fingered drain  W 40 um, ng 4, 1.65 V    2.12 to 2.33  2.4    24.1 C
gate node       W 2 um, ng 1, 0.65 V     2.60 to 2.63  2.6    18.9 C
==============  =======================  ============  =====  ========================

The hold switch takes the fingered figure. Below 10 um it has one finger and leaks about twice as much per um, and
with three fingers about 1.4 times (3.23 fA/um at ff and 85 C, W 30 um), which the model does not follow. With its
source on vss, so at VDS of 1.65 V, a single finger's off channel carries 0.36 to 8.1 pA/um at 85 C, but no switch
on sense or gate has a side near vss.

benches/leakage.sp runs the phases of the ringdown bench with the drive at rest and only Cp of the resonator on
sense, so no motional current flows. It takes the mean of out over ten cycles from ten cycles after the release and
over the ten cycles that end at the read time. For each setting it prints the drift that this slope gives at the
middle of the read (drift_150_mv and the like) and the current on sense that it implies, Cf at the run's CAP corner
times the slope (leakage_150_fa and the like). The simulator's ground in this bench is vref, because the kit's
cap_cmim has 55 mohm in series with its capacitor. With vss as the ground, the rounding of every solve on the 28
bank units at 1.65 V moved charge onto sense. With every switch on sense and gate made ideal, that bench read
193 fA at a step of T/10 and -140 fA at T/100 at ff_cbcs_2v97_85c, against 2.8 and 8.2 fA with vref as the ground.
The bench runs at T/10.

The runs of this revision (``signoff sim signoff/frontend.toml leakage --schematic --corner NAME``, 2026-12-22)
give:

=================  ======  ======  ======  ===================
corner             150 fF  300 fF  600 fF  implied current
                   (mV)    (mV)    (mV)    (fA, 150/300/600)
=================  ======  ======  ======  ===================
ss_cwcs_2v97_85c   0.063   0.032   0.016   106, 107, 110
ff_cwcs_3v63_85c   0.064   0.033   0.017   108, 110, 112
ff_cbcs_2v97_85c   0.076   0.040   0.019   105, 109, 107
sf_cwcs_2v97_85c   0.065   0.032   0.016   109, 106, 109
=================  ======  ======  ======  ===================

At ss_cwcs_3v63_85c, which is not a locked corner, the project's runner gave 0.064 mV (107 fA) at 150 fF. At tt the
bench reads 0.008 mV (12 fA), and at the 0 C corners -0.0024 to -0.0007 mV, inside its rounding floor. The row
own_leakage_drift_150 of signoff/frontend.toml, which is the project's own, holds the 150 fF figure within 2 mV at
the four 85 C corners. That is the margin that the sizer keeps on level_150 beyond its budget, so a leakage that the
model misses cannot by itself take the level past its limit.

At 150 fF the model reads 0.068, 0.068, 0.084 and 0.068 mV at the four corners, 5 to 10 % above the bench, because
it takes the largest process. tests/test_leakage.py holds the term to the bench within 30 % at ff_cbcs_2v97_85c at
every setting, and checks both of the model's paths there with 1 pA drawn out of a node at 150 fF. Out of sense it
raised the drift by 0.712 mV against the model's 0.717 mV, and out of the gate by 2.09 mV against the model's
2.14 mV, where beta CAZ alone gives 1.49 mV.

With the term, a run of the sizer (2026-12-22) gives the sizes of build/sizing/integrator.json again. Its budget
at 150 fF rises from 6.26 to 6.33 mV at ff_cbcs_2v97_85c (3.83 to 3.86 and 2.70 to 2.72 mV at 300 and 600 fF), and
the signed level after the trim rises by 0.07 to 0.08 mV at 150 fF at the 85 C corners. The other figures of the
sizer in this section are from its run before the term.

Auto-zero settling
~~~~~~~~~~~~~~~~~~

The phase lengths are stated once, in the phases table of inputs/settings.toml: 200 ns of auto-zero
(autozero_ns), a gap of 100 ns before the reset closes (reset_gap_ns) and 200 ns with the reset closed before the
drive stops (unity_gain_ns). read_settings refuses a length that is missing, not a number, zero or negative, and
the sizer writes the three into build/benches/integrator.inc in seconds (integrator_autozero,
integrator_reset_gap and integrator_unity_gain), from which the ringdown bench and benches/autozero.sp take their
phase times.

benches/autozero.sp runs that sequence at every setting with no drive and no motional arm, so only the phase
changes move the nodes. The reset opens a quarter period after the drive stop, with no trimmed delay. Auto-zero
starts where an integration ends, because .ic puts out at vref and the gate at the level that the auto-zero
operating point gives. Each phase is held for 2 us in a run of its own that follows the sequence up to it, and
the run's last point, 10 ns before the next change, is taken as the value that the phase settles to. Settling is
counted from the start of the control edge until the node stays within 0.1 mV of that value, or within 10 uV for
sense, whose error reaches the level about 45 times larger. The step and the overshoot past the final value are
taken from the end of the 1 ns edge, after the kick of the edge itself.

Two residuals bear on the level. The gate's distance from its settled value when az opens stays on the gate, and
the loop takes it off again in the reset state and in integration, so sense and the level move by minus that
residual over k, the share CAZ/(CAZ + M1's input) of a change on sense that reaches the gate (0.932 to 0.946 over
the locked corners). The charge on sense is kept through the release and the loop brings sense back to the value
that the reset state settles to, so residuals left on sense and across the reset switch when the reset opens move
the level by::

    (out - sense residual) - (1/beta - 1) x (sense residual)

1/beta - 1 is Csense/Cf with everything on sense but Cf as beta counts it, 45.0 at tt and 150 fF and at most 49.3,
24.2 and 11.6 over the locked corners for the three settings (at CAP bcs). tests/test_autozero.py holds both
relations within 3 % at tt and 150 fF by drawing 10 ns of current out of the gate or sense 30 ns before az or the
reset opens. On this revision a gate residual of -65.96 uV moved the level by +70.00 uV against +70.16 uV from k,
and a sense residual of -21.03 uV with +50.56 uV across the switch moved it by +0.9939 mV against +0.9980 mV.

The project's own rows hold each residual so that its share of the level is at most a tenth of the 15 mV limit:

=====================================  ====================================  ==========  ================
rows                                   figures (autozero bench)              limit (mV)  level share (mV)
=====================================  ====================================  ==========  ================
own_az_residual_150, _300, _600        residual_az_gate_150_mv and so on     +/-1.35     1.45
own_unity_residual_150                 residual_rst_sense_150_mv             +/-0.03     1.48
own_unity_residual_300                 residual_rst_sense_300_mv             +/-0.06     1.45
own_unity_residual_600                 residual_rst_sense_600_mv             +/-0.12     1.39
=====================================  ====================================  ==========  ================

The runs of ``signoff sim signoff/frontend.toml autozero --corner CORNER --schematic`` on this revision
(2026-12-22, one per locked corner) meet all six rows at every corner. The table gives the sizer's phase margins
at nominal ibias, the worst over the settings (build/sizing/integrator.report of ``make size`` on this revision),
beside the bench's figures, the worst over the settings, for the node that each unity-gain loop holds (the gate in
auto-zero and sense in the reset state after the hold opens), for out after the release and for the residuals when
az and the reset open. Overshoot is in percent of the step.

=================  ========  ========  ========  =========  ========  =========  ========  =========  =========
corner             margin,   margin,   gate      gate       sense     sense      out       gate       sense
                   reset     az        settling  overshoot  settling  overshoot  settling  residual   residual
                   (deg)     (deg)     (ns)      (%)        (ns)      (%)        (ns)      (uV)       (uV)
=================  ========  ========  ========  =========  ========  =========  ========  =========  =========
tt                 83.7      85.3      49.4      0.00       52.0      0.00       180.9     +2.18      -0.121
ss_cwcs_2v97_85c   80.0      89.3      61.2      0.00       48.5      0.03       172.4     +3.43      -0.250
ss_cbcs_2v97_0c    80.6      88.7      50.2      0.00       48.4      0.01       195.7     +1.58      -0.004
ff_cbcs_3v63_0c    86.2      84.7      47.5      0.00       52.8      0.00       195.9     +1.46      -0.068
ff_cwcs_3v63_85c   84.9      84.7      54.3      0.00       51.1      0.00       172.4     +3.24      -0.281
ff_cbcs_2v97_85c   85.2      86.0      52.9      0.00       38.2      0.00       203.4     +1.76      -0.146
sf_cwcs_2v97_85c   81.7      88.6      60.1      0.00       49.0      0.00       172.1     +3.29      -0.264
fs_cbcs_3v63_0c    85.3      84.6      45.6      0.00       54.1      0.00       195.0     +1.51      -0.066
=================  ========  ========  ========  =========  ========  =========  ========  =========  =========

The worst margins over the ibias scales are 79.4 degrees in the reset state at ss_cwcs_2v97_85c and 84.3 degrees
in auto-zero at fs_cbcs_3v63_0c, and the bench shows the well-damped steps that such margins give. The gate
returns with no overshoot from the 80 to 110 mV that the start of auto-zero throws it, and sense recovers from
the hold switch's injection (0.9 to 6.9 mV) with an overshoot of 0.034 % at most, both well inside their phases
(200 ns of auto-zero and the quarter period of 126.7 ns from the drive stop to the release). Out, through which
each loop charges the node it holds, goes past its final value by up to 24.7 mV after auto-zero starts and by
6.5 mV after the hold opens. That is the drop across the auto-zero or reset switch while the held node comes in
without overshoot, and not ringing. After the reset closes every node settles within 98.5 ns, inside the 200 ns before
the drive stops. In the gap before the reset closes out is in open loop and moves by 64 mV to 1.2 V (at
ss_cbcs_2v97_0c), which the closing reset takes back, so that phase is not held to a time. The residuals are at
most 3.43 uV on the gate and 0.28 uV on sense, under 1 % of the rows' limits. The bench runs on the
schematic only.

Results on the schematic
------------------------

The figures are from the signoff run of this revision (2026-12-22, schematic,
build/signoff/frontend/spec/values.csv). Every row holds at every locked corner.

=================  ======  ======  ======  ======  ======  ======  =====  =====
corner             zt_150  zt_300  zt_600  psrr    psrr    psrr    idd    noise
                                           150     300     600     uA     mV
=================  ======  ======  ======  ======  ======  ======  =====  =====
tt                 0.927   0.967   0.983   32.3    38.0    43.8    46.8   0.924
ss_cwcs_2v97_85c   0.849   0.882   0.897   32.2    37.9    43.8    55.8   0.929
ss_cbcs_2v97_0c    1.017   1.068   1.089   30.5    36.1    41.9    42.6   0.980
ff_cbcs_3v63_0c    1.019   1.067   1.088   31.7    37.3    43.1    42.7   0.975
ff_cwcs_3v63_85c   0.849   0.882   0.896   33.4    39.1    45.0    55.9   0.925
ff_cbcs_2v97_85c   1.015   1.066   1.087   30.9    36.5    42.3    55.8   1.134
sf_cwcs_2v97_85c   0.849   0.882   0.897   32.6    38.3    44.1    55.8   0.932
fs_cbcs_3v63_0c    1.019   1.068   1.088   31.6    37.2    43.1    42.7   0.971
=================  ======  ======  ======  ======  ======  ======  =====  =====

Beside these, the comparison that ``make compare`` runs (fanlight.compare on build/sizing/integrator.json and
these values) gives the sizer's schematic-bank predictions within 0.94 % in zt, 1.15 dB in supply rejection,
0.63 % in supply current and 1.45 % in noise, and the signed level within 2 mV but for the one listed miss
(Ring-down bench). The predictions with the extracted bank, which the search sizes against, lie 2.6 to 4.4 %
below the measured zt, because the extracted groups are 2.3 % larger and carry their top- and bottom-plate
parasitics. The 40 dB stretch rows of supply rejection are missed at every corner at 150 and 300 fF and met at
600 fF, and the 1 mV stretch row of noise is missed at ff_cbcs_2v97_85c alone. The level rows are given under
Ring-down bench.

The noise comes mostly from the bias branch: at tt and 300 fF the sizer (``make size`` of this revision) gives
0.523 and 0.524 mV for the receiver and the sink, the mirror diode 0.393 mV, M1 0.290 mV and the load 0.205 mV.
The 1:8 mirror carries the bias branch's noise into the load.

The AC benches hold the integrate state as DR-2 asks (Design review record, First review): the voltage that the
auto-zero operating point stores on CAZ (1.045 V at tt in the signoff run's zt bench) in series with 1 MH across
CAZ, and 1 MH from out to sense. Out sits at 1.648 V in every AC bench at tt. Switched transients with real phases
(auto-zero, reset, release of hold and reset, then a sine of 30 nA into sense or 10 mV on vdd) in
tests/test_transient.py gave the figures below on an earlier design. They have not been run again on this one,
and they show only that the switched and AC figures agree, because their zt and psrr are that design's:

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
1 MH and the one at 1 kH more than 2 % above it. On an earlier design 0.1 MH moved the figure by 0.01 % and
10 MH left it unchanged in five digits, while 1 kH raised it by 4.2 % (0.903 against 0.867 mV). The test has not
been run again on this design.

Power-up
~~~~~~~~

vref can be present before vdd, so the block must draw no current from vref while vdd rises. benches/powerup.sp
holds vref at 1.65 V from an ideal source and ramps vdd from 0 to the corner's supply. ibias is the PTAT current
of the other benches, with a compliance that lets it fade as the port comes within about 0.2 V of vdd. The 150 fF
group is selected, every control follows vdd and the reset's regulated level is capped at vdd. The bench first
ramps vdd over 1 ms in auto-zero, where charging sense, CAZ and the bank to vref takes under 30 nA, so the largest
current through vref (vref_slow_peak_ua) is conduction. vref_slow_quiet_vdd_v is the highest vdd at which that
current exceeds 1 uA. Five runs of 60 us from a 10 us ramp follow:

=============  ====================================================
run            start
=============  ====================================================
ramp           auto-zero and hold asserted from the start
controls_late  every control low until 20 us
ibias_late     ibias off until 20 us and on within 1 us
out_high       out held at vdd through 1 kOhm until 12 us
out_low        out held at vss through 1 kOhm until 12 us
=============  ====================================================

Each run stays in auto-zero until 40 us. Auto-zero and hold then open, the reset closes until 50 us, and the block
integrates until 60 us. The bench prints out, gate, sense and the supply current at the end of each of these three
states (the mean over the state's last microsecond), the largest current through vref during each ramp and the
largest difference of the three nets in any state between the first run and the others (start_spread_mv). At
ss_cbcs_2v97_0c the operating point at vdd 0 does not converge, and ngspice starts from its transient operating
point, which leaves up to 1.6 uA on vref for about 1 ns, so the first 20 ns of every run are left out of the vref
figures.

Before this revision the switch from each group's bottom plate to vref was a transmission gate. At vdd 0 the p+
diffusion of its PMOS on vref is forward-biased into the n-well on vdd, and its gate, on the select, is at 0 V, so
the PMOS also passes vref to the bottom plate, where the PMOS of the gate to out conducts into its own well. The
path was found in a copy of the netlist with the n-well of every bank PMOS on a net of its own, fed from vdd
through a 0 V source, whose currents were read at the bench's operating point at vdd 0. At tt vref gave 1.697 mA.
Of this, 0.442 mA left through the well of each of the three PMOS switches to vref (78 % in all), 0.092 mA through
the well of each PMOS switch to out (16 %), and the rest through out into the PMOS cascode and the load.
tests/test_powerup.py repeats the probe on the present netlist with the PMOS put back.

The switch to vref is now an NMOS alone, with its gate on the select's complement and its body on vss, so every
diffusion on vref is n+ in the substrate and reverse-biased. An unselected group's switch has vdd on its gate, 1.32
V above vref at 2.97 V. An operating point of the switch alone with 10 mV across it at vref (a scratch deck, not
kept) gives 10.3 kOhm at ss, 2.97 V and 85 C and 3.7 kOhm at tt, against 5.6 and 2.8 kOhm for the transmission
gate. The switch only holds an unselected bottom plate at vref, and 10.3 kOhm with the 600 fF group sets a pole at
26 MHz, 13 times fres. The sizer no longer counts the PMOS's overlap and junction on the selected group's bottom
plate. At the sizes of this revision that raises the predicted supply rejection by up to 0.16 dB and moves no other
prediction by more than 0.0002 in zt. A search with the change (PYTHONPATH=src python -m fanlight.integrator.sizer,
2026-12-22, into a file outside build/) took other sizes, a hold switch of 16.1 um, M1 of 155.3 um, ibias of 4.66
uA and a 50 um CAZ, so the sizes above, and the netlist built from them, are those of the search before the change.

The powerup bench on both circuits (signoff sim, schematic, 2026-12-22) gave:

=================  =========  ==========  ========  ========  =======  ============  ============
corner             before     before,     after,    after,    spread   out in        idd in
                   at vdd 0   under 1 uA  1 ms      10 us     (mV)     auto-zero     auto-zero
                   (mA)       from (V)    (nA)      (uA)               (V)           (uA)
=================  =========  ==========  ========  ========  =======  ============  ============
tt                 1.695      1.247       25.9      2.60      0.030    0.6046        46.84
ss_cwcs_2v97_85c   1.781      1.262       24.0      2.41      0.019    0.6370        55.78
ss_cbcs_2v97_0c    1.611      1.184       22.4      2.24      0.024    0.6900        42.57
ff_cbcs_3v63_0c    1.714      1.264       27.5      2.76      0.025    0.5502        42.70
ff_cwcs_3v63_85c   1.868      1.338       29.6      2.97      0.025    0.4966        55.87
ff_cbcs_2v97_85c   1.868      1.337       22.3      2.24      0.062    0.4965        55.78
sf_cwcs_2v97_85c   1.845      1.318       24.1      2.42      0.032    0.6019        55.77
fs_cbcs_3v63_0c    1.636      1.203       27.4      2.75      0.023    0.5851        42.68
=================  =========  ==========  ========  ========  =======  ============  ============

With the NMOS switch, vref gives no conduction current at any corner, and the 10 us ramp draws at most 2.97 uA
from it to charge sense, CAZ and the bank. Every start ends in the same state within 0.062 mV. In every run and
state the supply current lies within 0.001 uA of the supply bench's operating point, sense sits at vref in
auto-zero and out and gate sit at M1's gate-source voltage, so the block has no second stable state from these
starts. Three rows of our own in signoff/frontend.toml hold these figures at every locked corner:

===================  =====  ==================  ===========================
row                  limit  figure              worst on the schematic
===================  =====  ==================  ===========================
own_vref_forward_ua  1 uA   vref_slow_peak_ua   0.030 uA, ff_cwcs_3v63_85c
own_vref_inrush_ua   10 uA  vref_peak_ramp_ua   2.97 uA, ff_cwcs_3v63_85c
own_start_spread_mv  1 mV   start_spread_mv     0.062 mV, ff_cbcs_2v97_85c
===================  =====  ==================  ===========================

The circuit before the mend misses the first two at every locked corner. It also misses own_start_spread_mv at
ff_cbcs_2v97_85c (3.55 mV) and ff_cwcs_3v63_85c (2.91 mV), in the integrate state, where out drifted by
0.38 mV/us in some runs and stayed flat in others. With reltol 1e-5 in place of the bench's 1e-4 at
ff_cbcs_2v97_85c, out drifted alike in the two runs tried (ramp and out_high), so that miss comes from the
tolerance and not from a second state, and the drift itself was not traced. The mended circuit showed no drift
there at either tolerance. The chip's vref source must supply the charge that the ramp draws, and the datasheet is
to give that current with the bound of own_vref_inrush_ua.

The circuit before the mend was run from netlist/integrator.spice of the revision before, copied into
build/netlist for those runs only.

The mend moved the other benches little. signoff sim of zt, psrr, noise and supply at the locked corners on both
circuits (2026-12-22, schematic) moved zt by at most 0.0009 (0.8485 to 0.8476 at 150 fF and ss_cwcs_2v97_85c) and
noise by at most 0.001 mV, left idd unchanged and raised psrr by 0.14 to 0.25 dB, because out lost the PMOS
junction and overlap on vdd. The ringdown bench moved the level by at most 0.09 mV but at two points. At
ss_cwcs_2v97_85c the trim code at 300 fF went from 26 to 27, which took the level from -3.02 to -1.79 mV, and at
sf_cwcs_2v97_85c the level at 150 fF went from -2.96 to -2.50 mV with the same code. The worst level is now -6.14
mV at 150 fF and ff_cbcs_2v97_85c, and the ends of the Monte Carlo spans at tt moved by at most 0.15 mV. The
figures under Ring-down bench and in the first table of this section are of the circuit before the mend.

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
1.89 V at ss_cbcs_2v97_0c and ibias x 1.1, while the low end there is at 0.84 V. tests/test_swing.py holds A0
to a hand figure and has the cases just past and just inside each of the two limits.

The clipping costs the level too little to bind the swing. A probe of an earlier design at 150 fF (2026-12-22, the
ring-down from the drive stop with an ideal release, at the four 2.97 V locked corners and at tt, with runs at 0
and 50 mV of drive beside the 200 mV one) found out swinging from 0.72 to 2.42 V. The PMOS cascode left
saturation by up to 0.34 V at ss_cbcs_2v97_0c, and the NMOS cascode by up to 0.16 V at ff_cbcs_2v97_85c, while M1
and the load stayed saturated. The level after the ring-down departed from the linear figure (the 0 mV level plus
four times the step to 50 mV) by 0.56 to 0.94 mV at the 2.97 V corners against 0.69 mV at tt, where almost nothing
clips, and the level was a smooth quadratic in the drive with no kink. Sense peaked 5.6 to 6.4 mV from its rest,
1.4 to 2.7 % more than linear. The swing therefore stays a warning. The probe has not been repeated on this
design.

The zt bench keeps only the resonator's Cp on sense, because its injected current stands for the motional
current. With the motional arm on sense as well, Rm at fres shunts part of the current and zt reads lower. A probe
of an earlier sizing is recorded in Design review record, Earlier attempts.

Layout
------

The amplifier (M1, the cascodes, the load, the bias branch and the decoupling capacitor) is laid out as its own cell,
integrator_amp, and signed off before the integrator's assembly exists. Its subcircuit of the same name is written
into both netlist views, and the integrator's netlist instantiates it as xamp. The integrator's rows stay held on the
schematic until the assembly is drawn. Every transistor is drawn by one generator (the hv_mos cell) as a row of
fingers of one gate length and finger width. Neighbouring fingers share their source and drain strips, every strip
is contacted over its full width, the gates are joined by a poly bar above the row, and the strips of the row's
source net are joined below it on Metal1 while every other net gets a bus above the gate bar. The kit's KLayout LVS
compares W exactly, so the fingers add up to the sizes' W on the kit's 5 nm grid. Where W/ng is off the grid, some
fingers are drawn one grid step wider than the others (M1 has four fingers of 9.710 um and twelve of 9.705 um, the
stack one of 7.770 um and two of 7.765 um), and the wider finger's diffusion reaches 0.23 um past its gate (Act.c).
The generator takes its rules (nmosHV_minL, pmosHV_minW and the others) from the kit's technology file and refuses a
device past them, or a W or L off the grid, with an error naming the device.

The switches and capacitors outside the amplifier are leaf cells of their own, drawn from the sizes file by
``make gds`` into build/gds/cells for the assembly to place. The reset, auto-zero and hold switches are single NMOS
devices in their tie rings, labelled with their nets. CAZ and the decoupling capacitor are single cap_cmim cells at
their sides (50 and 30 um), drawn by the same plate code as the bank's unit. integrator_select holds one bank group's
transmission gate to out, its NMOS to vref and the local inverter that makes the complement of the select, joined on
Metal4 spines in the manner of the amplifier. The assembly that places them is not drawn yet.

Floorplan
~~~~~~~~~

The devices stand in one column with 1.5 um between their tie rings, the PMOS devices at the top, and the
decoupling capacitor below them. Twelve vertical Metal4 spines, one per net, run to the left of the column, and every
port of a device reaches its spine on a horizontal Metal3 wire. A closed p+ guard ring on vss encloses the whole
cell, and one thick-oxide region covers it. The cell measures 51.64 x 137.59 um. The positions below are of the
tie rings (the capacitor's Metal5 plate) in the cell's own coordinates.

=====================  ==============================  ============  ===============
cell                   devices                         x (um)        y (um)
=====================  ==============================  ============  ===============
stack                  stack                           17.57-24.45   121.50-134.72
load                   load and diode                  17.57-35.61   106.53-120.00
cascodep               cascodep                        17.57-22.69   93.78-105.03
cascoden               cascoden                        17.57-23.87   81.72-92.28
m1                     m1                              17.57-34.39   65.75-80.22
pair                   receiver and sink               17.57-26.63   52.69-64.25
receiver_cascode       receiver_cascode                17.57-21.99   44.13-51.19
sink_cascode           sink_cascode                    17.57-21.99   35.57-42.63
decouple               decouple, 30 x 30 um cap_cmim   17.57-48.77   2.87-34.07
=====================  ==============================  ============  ===============

Matching
~~~~~~~~

The receiver and the sink share one diffusion with vss strips between them, in the order receiver, sink, sink,
receiver (ABBA), so that their fingers have a common centroid. The load's eight fingers sit four on either side of
the diode's one finger in one row of the same finger width. The diode's drain is followed by a break in the
diffusion, so the diode is half a gate pitch (0.69 um) off the load's centroid. M1's sixteen fingers form one row
with vss strips at both ends. No dummy gates are drawn, because neither the kit's rules nor the sizes call for them.
A sizes file whose receiver and sink differ, or whose load cannot be split evenly about the diode, is refused with
an error naming the device.

Wells and ties
~~~~~~~~~~~~~~

Every NMOS device has its own closed ring of contacted p+ diffusion on vss, 0.5 um wide, and every PMOS device sits
in its own n-well with a closed ring of contacted n+ diffusion on vdd inside it. The well encloses its ring by
0.62 um (NW.e1), and the p+ diffusion of the PMOS devices is covered by pSD that encloses the gates by 0.40 um
(pSD.i1). The rings are joined to the vss and vdd spines at their lower left corners, and the vss spine runs on
down onto the guard ring.

Pins
~~~~

Each port is labelled on its own Metal4 spine, which the LEF gives as the port's single pin shape. The other metal
of the cell is obstruction.

=====  ======  =======================================
port   metal   pin shape (um)
=====  ======  =======================================
gate   Metal4  10.070, 77.845 to 10.670, 78.245
out    Metal4  12.470, 90.605 to 13.070, 103.415
vref   Metal4  8.870, 89.905 to 9.470, 90.305
ibias  Metal4  5.270, 40.260 to 5.870, 49.920
vdd    Metal4  4.070, 4.270 to 4.670, 122.565
vss    Metal4  2.870, 0.670 to 3.470, 82.435
=====  ======  =======================================

Sign-off of the amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section are from ``make`` and ``make klvs`` on this revision and from
``signoff run signoff/frontend.toml --only drc,lvs,pex,lef,rebuilt`` (2026-12-22). integrator_amp passed drc,
lvs, pex with parasitics "rc" and lef (integrator_amp.area_um2 = 7105.7), and the kit's KLayout LVS gave PASS. A whole
``signoff run signoff/frontend.toml`` of the same revision ended SIGNOFF OPEN, with drc, lvs, pex, lef, rebuilt and
faults passed and only the rows that signoff/pending holds on the schematic open.
Every transistor of the sizes file drawn alone in its tie ring (``make devices``) passed signoff's drc and lvs in
``signoff run tests/cases/devices/signoff.toml --only drc,lvs``. The reset, auto-zero and hold switch cells and
the CAZ and decoupling capacitor cells passed the same two checks and the kit's LVS in a probe outside the project,
against netlists written by hand.
tests/test_hv_mos.py reads M1 (155.3/0.45 um, 16 fingers) and the stack (23.3/0.5 um, 3 fingers) back from the
kit's extraction of a one-device cell. The new hierarchy left every figure that the zt, supply, psrr and noise
benches and the ringdown bench's nominal run print at tt (signoff sim with --schematic) unchanged to the last digit
of the logs, and the leakage bench, run at ff_cbcs_2v97_85c as tests/test_leakage.py runs it, read 57.65 fA
and 0.0418 mV at 150 fF before and after.

An earlier attempt that wrote the drawn width into the netlists (M1 155.28 um with sixteen equal fingers) moved the
ringdown bench's level at tt and 150 fF from -2.0732 to -2.0742 mV, and the leakage bench at ff_cbcs_2v97_85c from
57.65 to 62.57 fA (run the same way), with its floor of ideal switches from -7.02 to -4.07 fA. A 0.013 % change of one width moved the
leakage by 8.5 %, which is the solver's rounding that Leakage describes rather than a physical effect. The fingers
are therefore made to add up to the sizes' W instead.
