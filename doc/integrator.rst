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
must follow vdd at fres and no current drawn through the port's wire may reach them. With this circuit the wire does
not set the supply rejection. tests/test_bias_port.py runs the psrr bench on the schematic at ss_cbcs_2v97_0c, the
corner of the lowest psrr_150, with 1 aF, 50 fF and 0.5 pF from the port to vss, and requires every figure above
26 dB and the three within 0.5 dB of each other. Its signoff sim on this revision (2026-12-22) gave psrr_150 of
30.76 dB with 1 aF, 30.76 dB with 50 fF and 30.75 dB with 0.5 pF. The circuits tried before are recorded under I-1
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
vref           reference voltage, 1.65 V, from a source that is quiet at fres and does not follow vdd (the
               benches use an ideal one), and the NMOS cascode's gate
ibias          reference current pushed into the block, PTAT, 4.66 uA at 27 C, its wire 50 fF to vss
az, hold       auto-zero (gate to out) and excitation hold (sense to vref), asserted at vdd
rst            reset (out to sense), asserted at the regulated 2.8 V level, never at vdd
sel150 ...     bank selection, one port per setting of inputs/settings.toml
vdd, vss       3.3 V supply and ground
=============  ==================================================================================

The benches hold the resonator's drive terminal with an ideal source. A driver's output resistance in series with
Cp lowers zt_150, which has the least margin at ss_cwcs_2v97_85c.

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
m1                nmos    155.3       0.45   16    gain device
cascoden          nmos    11.6        1.0    2     cascode, gate on vref
cascodep          pmos    5.8         0.5    1     cascode, gate on the stacked diode
load              pmos    56.0        1.0    8     current source, eight times the diode
diode             pmos    7.0         1.0    1     mirror diode on vdd
stack             pmos    23.3        0.5    3     stacked diode, biases the PMOS cascode
receiver          nmos    11.6        1.0    2     diode that receives ibias
receiver_cascode  nmos    2.3         0.5    1     its cascode diode, on the port
sink              nmos    11.6        1.0    2     mirror of the receiver, sinks ibias from the stack
sink_cascode      nmos    2.3         0.5    1     its cascode, gate on the port
reset             nmos    3.8         0.45   1     out to sense
autozero          nmos    2.0         0.45   1     gate to out
hold              nmos    16.1        0.45   2     sense to vref
bank_n            nmos    1.0         0.45   1     bank switches to vref, NMOS half of those to out
bank_p            pmos    2.0         0.45   1     bank switches to out, PMOS half
inverter          n, p    1.0, 2.0    0.45   1     select complements
================  ======  ==========  =====  ====  ============================================

CAZ is a 50 um square cap_cmim (3.76 pF typical) and the decoupling capacitor a 30 um square (1.35 pF). ibias is
4.66 uA at 27 C. With the 1:8 mirror M1 carries 37.3 uA, and the block draws ibias twice and the load, 46.6 uA. The
search took N to the top of its range (8), CAZ to its 50 um top, ibias near its 4 uA floor and a hold switch of
16.1 um, about a twentieth of its 300 um bound.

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
At tt ``make size`` of this revision prints these terms in fF:

=======  ======  =====  ==========  ========  ========  ==============  =======
setting  Cf      Cp     unselected  bank top  switches  M1 through CAZ  beta
=======  ======  =====  ==========  ========  ========  ==============  =======
150      153.6   5480   921.9       77.2      12.7      203.7           0.0220
300      307.1   5480   768.4       77.2      12.7      203.7           0.0440
600      614.8   5480   460.8       77.2      12.7      203.7           0.0881
=======  ======  =====  ==========  ========  ========  ==============  =======

The hand sum of these terms gives 0.0224 at 150 fF. The network's 0.0220 adds the Miller effect of M1's
gate-drain capacitance, which tests/test_integrator.py checks against a hand calculation within 0.5 %.

T is the return ratio at M1's transconductance, 2.69 at -87.3 degrees for 150 fF at tt. The transimpedance figure
is taken from the closed network, because T/(1+T)/(j w Cf) leaves out the feedthrough from sense through Cf into
the output load and reads 1.0 % higher at 150 fF (0.901 against 0.892 at tt).

Phase margin is found from T in the integrate state at 600 fF and in the reset and auto-zero states at every
setting, all in one solve. The first frequency where the magnitude of T falls through 1 is bracketed on four
frequencies from 100 kHz to 2 GHz and refined by five Illinois steps in the log of that magnitude against log f,
which is close to a straight line there. tests/test_search_figures.py holds the margins within 0.001 degree of a
97-point grid refined by 40 steps, and a probe of 256 random candidates at every corner found exactly one crossing
in that range in every state. The worst margins of this revision (``make size``), over every corner and ibias
scale, are 91.6 degrees in the integrate state, 78.0 degrees in the reset state and 87.0 degrees in the auto-zero
state.

Supply rejection excites vdd in every element that touches it, each named by its term, so that the share of the load
current (the load's own gm and the mirror node's ripple, which cancel all but their difference) and that of the
output junctions can be printed apart. At tt the load current sets the supply rejection (33.1 dB for that term alone
at 150 fF, 32.0 dB in all with the extracted bank, from ``make size`` of this revision). tests/test_sizer_checks.py
holds that share to a hand figure from the load's gm, the ripple left on the load's gate and the loop's hold on out,
within 1.5 dB. The terms for the sense and gate nets are not modelled. No element of the network couples vdd to
either net, and the two terms stay unmodelled until the extracted couplings from vdd to sense and to the gate feed
them, which needs the integrator's layout.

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

On this revision ``short_of_margin`` is empty. zt_150 binds with 1.01 times its 0.01 of margin (0.810 at worst, at
ss_cwcs_2v97_85c), psrr_150 keeps 1.24 times its 3 dB (29.72 dB at ss_cbcs_2v97_0c), and every other row keeps at
least 2.24 times its own margin (``margins`` in the sizes file).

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

I0 is the drive's current amplitude, the drive voltage over Rm, Cf is the group at the corner's CAP constants and L
is the signed level before the trim, the sum of the terms in their senses below. At tt, which is its own trim twin,
only the last two parts remain, 2.59 mV at 150 fF and nominal ibias (``make size`` of this revision). The terms are
those of level_terms in src/fanlight/integrator/model.py, where s is the share of a change on sense that reaches
M1's gate through CAZ. The reset switch's figures are taken with its gate at reset_gate_v, and the other switches'
with theirs at the corner's vdd.

The gm and switch_r terms and S come from the sizer's network in the reset state at fres, with a unit current into
sense in place of the motional current. Its solution gives the impedances of sense (Zs) and of out (Zo) to that
current, and so takes in the load on out, which sinks part of the current. Csense is everything on sense but Cf,
as beta sees it. The loop's finite gain keeps a share of any charge on sense, so every charge that reaches Cf at
release is scaled by T0/(1 + T0), where T0 is the return ratio in the integrate state at 10 Hz. S is I0/Cf times
that share, less the part of the sense error that the delay turns onto Cf, because the error lags the current in
phase. It is 0.979 of I0/Cf at 150 fF at tt, and 0.977 to 0.986 over the locked corners and settings.

The sense column gives the way each term moves the level at a release on the peak of the current into sense
(LEVEL_SIGNS in the same file), which the signed level below uses and the budget does not:

=============  ======  ===========  ===============================================================================
term           sense   150 fF (mV)  value
=============  ======  ===========  ===============================================================================
release_slope  lowers  1.94         abs(1 - S Cf / I0) times the twin's level L, the part of L that a code taken
                                    from I0/Cf leaves after the trim
gm             lowers  0.99         T0/(1 + T0) I0 Csense Re(Zs) / Cf, the charge that sense carries onto Cf at
                                    release, because the OTA in unity gain holds it I0 Re(Zs) from balance at the
                                    current's peak while it sinks the motional current
offset         lowers  0.80         the sense offset that integration starts from. Auto-zero stores the gate with
                                    out at M1's gate-source voltage, and in unity gain out is at vref, so M1's
                                    drain and the load's output sit higher, M1 draws more current and its gate, and
                                    with it sense, settles lower
switch_r       lowers  0.55         T0/(1 + T0) I0 Re(Zs - Zo), the drop across the closed reset switch at the
                                    current's peak
autozero       raises  0.33         charge of the auto-zero switch over CAZ s
injection      raises  0.28         T0/(1 + T0) times the charge of the reset switch over Cf, 60 % of its gate
                                    charge with the overlaps over the drive above threshold, and the overlap alone
                                    for the rest of the 1 ns edge
turn_off       raises  0.09         T0/(1 + T0) I0/Cf times the time that the 1 ns falling edge takes to bring the
                                    reset switch's gate from its level down to vref plus the threshold, because a
                                    later turn-off lets more charge onto Cf
leakage        raises  0.04         T0/(1 + T0) times the current of the hold and reset switches' junctions on
                                    sense over Cf, and that of the auto-zero switch's on the gate over beta CAZ plus
                                    its share s over Cf, integrated to the middle of the ringdown bench's read
                                    (Leakage)
=============  ======  ===========  ===============================================================================

release_slope is the budget's own term and not one of level_terms. The signed level takes it through the held code,
and it lowers the level because the level before the trim is negative at every trim twin (-60.3 to -76.2 mV at
150 fF in the signoff run's ringdown bench). The model leaves out the hold switch. During the excitation it carries
the drive's current through Cp, so the motional current lags the drive by about w Cp times its resistance, which
follows vdd through its gate. At the 2.97 V, 85 C corners that lag takes level_150 past its limit.

The 150 fF column gives each term's largest drift over every corner and scale, from ``make size`` on this
revision (build/sizing/integrator.report). The reset switch's gate drive moves only with its threshold between
the trim point and the corner, so its terms are small. The largest term is the release slope's, because the code
is taken from I0/Cf and the level before the trim is large, and the next is gm. The budget at 150 fF is 6.35 mV
at worst, at ff_cbcs_2v97_85c, inside the 13 mV that the sizer's 2 mV margin leaves. The budgets at 300 and
600 fF are 3.89 and 2.76 mV, at the same corner.

The sum of absolute drifts is conservative where terms drift in opposite senses, but it is not a bound. On this
revision the bench's level (below) lies outside the budget of the extracted bank at nominal ibias at six of the 24
corners and settings, by up to 0.72 mV (-3.27 mV against a budget of 2.55 mV at 600 fF at ff_cbcs_2v97_85c). At
150 fF only sf_cwcs_2v97_85c lies outside (-4.80 mV against 4.69 mV), and the worst budget over the ibias scales,
6.35 mV, lies above the bench's worst level of -5.39 mV. At 300 and 600 fF the bench's worst levels, -4.02 and
-3.27 mV, lie above even the worst budgets over the scales (3.89 and 2.76 mV). The budget is unsigned, so
``make compare`` holds the signed level after the trim (below) to the bench instead, and mismatch is left out of
the budget.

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

The level is the mean of out over the last ten whole cycles of a run that lasts two decay times (2 x 2 Lm/Rm) and
ten cycles past the release, less vref and less the charge that the motional current still delivers after each point
of that window, divided by Cf. That charge comes from the current's running integral and, past the end of the run,
from the decay's own tail (2 a i + di/dt)/(a^2 + w^2), with a = Rm/(2 Lm). A shorter window cannot serve. A probe of
an earlier design (M1 of 134 um, 2026-12-22, an earlier form of the bench at 200 mV and at 0 and 50 mV) found that
the mean of sense stays shifted by up to 95 uV for about two decay times after the release, which moves out's mean
by up to 7 mV at 150 fF in the first cycles, so a ten-cycle window after the release read -4.0 to +3.1 mV off the
late level. Each transient is therefore long at a step of T/100. The deck prints ngspice's ``rusage time`` after
every transient, and in the signoff run of this revision (2026-12-22) the deck at tt gave 7.42, 7.63, 6.99, 6.83,
6.11 and 7.58 s of analysis time for the trim and held runs at 150, 300 and 600 fF in turn, against the 4 s budgeted
for one (signoff/pending, unbuilt:check:ringdown_cost). tests/test_ringdown.py shows that halving the step moves the
trim run's level at tt by less than 1 mV at every setting.

For each setting the bench first runs at 3.3 V and 27 C with td = 0, with ``option temp`` set after the last
``reset``, because ``reset`` brings back the deck's own temperature. It prints the PTAT bias current of that run as
a witness (4.6595 uA at 27 C in the signoff run, where the deck's own 85 C would give 5.56 uA), which
tests/test_ringdown.py checks against the sizes file's ibias at ss_cwcs_2v97_85c. The code is the level over I0/Cf
times the 0.25 ns step, rounded, with Cf at the run's own CAP corner from the kit's cap_carea, and the sign that a
later release raises the level. The code is then held at the corner's supply and temperature for a second run at
every corner, the trim point included. The held delay raises the level by the release slope, about 2 % less than
I0/Cf, so even at the trim point the level is not the first run's plus the code times the step times I0/Cf. At tt
and 150 fF in the signoff run that sum gives -0.28 mV (-66.34 mV and code 25), where the held run reads -2.07 mV.
The deck prints each setting's code, the first run's level and level_err_150_mv, level_err_300_mv and
level_err_600_mv.

tests/test_ringdown.py holds the slope of two runs at tt and 150 fF, 1 ns apart, to the model's release slope
within 1 % and below 0.99 of I0/Cf. At every setting it holds the held run at the trim point to the first run's
level plus the code times the step times the model's release slope, within 0.5 mV.

The signoff run of this revision (2026-12-22, schematic, nominal ibias) gives, in mV:

=================  =======  =======  =======  ====================
corner             150 fF   300 fF   600 fF   codes (150/300/600)
=================  =======  =======  =======  ====================
tt                 -2.07    -0.67    -0.50    25, 27, 30
ss_cwcs_2v97_85c   -3.85    -2.03    -2.12    27, 30, 34
ss_cbcs_2v97_0c    -2.01    -0.41    -0.21    26, 28, 31
ff_cbcs_3v63_0c    -1.16    -0.12    +0.60    24, 26, 30
ff_cwcs_3v63_85c   -4.10    -2.30    -1.89    25, 28, 33
ff_cbcs_2v97_85c   -5.39    -4.02    -3.27    24, 26, 30
sf_cwcs_2v97_85c   -4.80    -3.29    -2.41    26, 28, 32
fs_cbcs_3v63_0c    -1.98    -0.14    +1.09    24, 26, 30
=================  =======  =======  =======  ====================

This bench starts the resonator at an ideal phase, and on it every level row is met at every locked corner. Started
from the excitation's own steady state, level_150 fails at ss_cwcs_2v97_85c and sf_cwcs_2v97_85c. The worst level
at every setting is at ff_cbcs_2v97_85c, -5.39 mV at 150 fF, -4.02 mV at 300 fF and -3.27 mV at 600 fF, which leave
9.61, 10.98 and 11.73 mV to the 15 mV limit. At 150 fF the 85 C corners read -3.85 to -5.39 mV and the 0 C corners
-1.16 to -2.01 mV. The Monte Carlo rows at tt, 30 samples each trimmed in its own deck, lie within -3.74 to -0.18,
-1.64 to +0.44 and -0.80 to +0.30 mV at three sigma about their means. The spare at the worst corner covers the
sizer's 2 mV margin and that spread together, and nothing here is extracted.

The sizer also gives a signed level after the trim (``level_after_trim`` in the sizes file, and in the report for
the extracted bank with its codes). It takes each term at the release on the peak of the current into sense, in
the sense of the budget's table, takes the code from the twin's level and I0/Cf, rounded to the step, and holds it
at the corner, where the held delay raises the level by the corner's release slope. With the schematic bank,
``make size`` of this revision predicts (mV):

=================  =======  =======  =======
corner             150 fF   300 fF   600 fF
=================  =======  =======  =======
tt                 -1.40    -0.43    +0.05
ss_cwcs_2v97_85c   -3.45    -1.54    -1.76
ss_cbcs_2v97_0c    -3.48    -1.63    -0.70
ff_cbcs_3v63_0c    -1.80    -0.36    +0.36
ff_cwcs_3v63_85c   -3.05    -1.20    -1.45
ff_cbcs_2v97_85c   -4.52    -2.96    -2.17
sf_cwcs_2v97_85c   -3.44    -2.44    -1.94
fs_cbcs_3v63_0c    -1.13    +0.25    +0.22
=================  =======  =======  =======

``make compare`` holds these to the bench's levels (ringdown.level_err_150_mv and the like among the sizes file's
predictions) within the larger of 2 mV and 30 % of the bench's level. With this revision's sizes and signoff run
every prediction is inside, so signoff/compare_misses.toml lists none, and a listed miss that came inside its bound
would fail. At 150 fF the model reads above the bench at six of the eight corners, by up to 1.36 mV
(sf_cwcs_2v97_85c), and below it at ss_cbcs_2v97_0c (1.46 mV) and ff_cbcs_3v63_0c (0.64 mV). At 300 and 600 fF it
lies within 1.23 and 1.10 mV of the bench. The sizes file holds no codes for the schematic bank, so the predicted
codes are not set beside the bench's.

The release schemes and level models tried before this one are recorded in Design review record, Earlier attempts.

Monte Carlo away from the trim point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked level_mc rows run at tt, which is also the trim point, so they measure mostly the trim step. Two rows of
this project's own configuration (signoff/frontend.toml, own_level_mc_150_2v97_85c and own_level_mc_150_3v63_0c)
hold a die trimmed at 3.3 V and 27 C at the two far ends of supply and temperature, 2.97 V with 85 C and 3.63 V with
0 C, with the limit and statistic of the locked rows, the mean and 3 sigma about it over 30 fixed-seed samples
within 15 mV. Each sample searches its own code in its deck as the ringdown bench does. The rows set the deck's
parameter ringdown_setting to 150, so only the 150 fF setting is simulated, two transients per sample.
``make crossings`` runs the same points at 300 and 600 fF.

The sizer gives each Monte Carlo point a mean and a sigma (``level_spread`` in the sizes file, and in the report).
The mean is the level of a die trimmed with an unrounded code. The sigma adds, as a root sum of squares, the trim
step as a uniform residual of one step of the release slope, the drift of the reset and auto-zero switches' terms
between the trim point and the point when their threshold is one Pelgrom sigma higher, and half the spread of M1's
current factor on the drift of the gm term, taken at 1.44 times the kit's Pelgrom figure (gm/ID tables,
Mismatch). M1's threshold is auto-zeroed, and the load mirror's spread is not modelled.
``make compare`` holds mean - 3 sigma and mean + 3 sigma to the two bounds that signoff reports for each row with
samples, within the larger of 2 mV and 30 %. The trim step is almost all of the sigma, 0.73 mV at 150 fF, and the
switches' and M1's parts are under 0.02 mV (``make size`` of this revision).

The signoff run of this revision (2026-12-22, schematic), which runs the locked rows at tt and the two rows of our
own with 30 samples each, and ``make size`` of this revision give, at 150 fF, in mV:

=================  ====================  =============  ====================  ====================
point              bounds, bench         sigma, bench   bounds, sizer         sigma, sizer
=================  ====================  =============  ====================  ====================
tt                 -3.74 to -0.18        0.59           -3.52 to +0.86        0.73
2.97 V, 85 C       -7.12 to -2.23        0.81           -5.32 to -0.94        0.73
3.63 V, 0 C        -3.73 to +1.23        0.83           -3.08 to +1.30        0.73
=================  ====================  =============  ====================  ====================

Every bound lies inside the 15 mV limit, the worst at -7.12 mV. At 2.97 V with 85 C the row fails once the
resonator starts from the excitation's own steady state. The sizer's bounds are those of the extracted bank, and
``make compare`` holds the schematic bank's to the bench, every bound within 1.8 mV. The bench's sigma is 0.81
times the sizer's at tt and 1.12 to 1.13 times at the drift points, and 30 samples fix a sigma only to about 13 %,
so these runs cannot show whether mismatch that the model leaves out adds to the spread. The sizer's means lie 0.4
to 1.5 mV above the bench's (-1.96, -4.68 and -1.25 mV on the bench). The search does not carry the spread in its
level budget.

Terms against the bench
~~~~~~~~~~~~~~~~~~~~~~~

tests/test_level_terms.py compares the model's terms with the ringdown bench one at a time at tt and 150 fF,
before the trim (td = 0, the first run's level). A switch is made ideal by an sw element of 1 ohm that opens at
the start of its control edge, and Cp is cut to 1 aF. For the amplifier's own offset every switch is ideal, Cp is
cut and Cm's swing is not stepped in, so no motional current flows. A part's share is the full bench's level less
the level with that part changed. The test holds each share to the model's terms at tt with the schematic bank,
within the larger of 0.5 mV and 30 % of the bench's share. For the reset switch these are switch_r, injection and
turn_off together, for Cp the gm term less the gm term without Cp, and for the hold switch nothing. Its runs on
this revision's design (2026-12-22, the test's runner with the figures printed) give, in mV:

=================  ===========  ===========  =======
part changed       bench level  bench share  model
=================  ===========  ===========  =======
none (full bench)  -66.34
reset switch       -92.09       +25.75       +28.91
hold switch        -66.22       -0.12        0
auto-zero switch   -67.97       +1.63        +1.94
Cp                 +6.83        -73.17       -76.22
all, no drive      -3.22        -3.22        -0.44
=================  ===========  ===========  =======

The reset switch's terms read 12 % above the bench, the auto-zero switch's 19 % and Cp's 4 %, and the hold switch
adds nothing on this bench, which starts at an ideal phase. The offset misses. With every switch ideal, no Cp and
no drive the bench reads -3.22 mV against the model's -0.44 mV, and that case is a strict xfail (signoff/pending,
unbuilt:case:level_offset). The model's terms at tt (offset -0.44, autozero +1.94, gm -93.90, switch_r -5.56,
injection +33.56, turn_off +0.90 and leakage +0.01 mV) sum to -63.50 mV against the bench's -66.34 mV, and most of
the 2.8 mV is that offset. The check runs at tt only, and the corners' drifts of the terms are held to the bench
only through the signed level after the trim.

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
every 20 C lower. A run of these devices on 2026-12-22 (operating points in a deck like that of
tests/test_leakage.py, with the geometries below) gave:

==============  =======================  ============  =====  ========================
junction        geometry and bias        85 C (fA/um)  model  doubling from 27 C at tt
==============  =======================  ============  =====  ========================
single finger   W 4.5 um, ng 1, 1.65 V   5.21 to 5.88  5.9    18.5 C
single finger   W 3.8 um, ng 1, 1.65 V   5.27 to 5.96  5.9    18.4 C
fingered drain  W 40 um, ng 4, 1.65 V    2.12 to 2.33  2.4    24.1 C
fingered drain  W 16.1 um, ng 2, 1.65 V  2.15 to 2.35  2.4    24.0 C
gate node       W 2 um, ng 1, 0.65 V     2.60 to 2.63  2.6    18.9 C
gate node       W 2 um, ng 1, 0.50 V     2.16 to 2.20  2.15   19.0 C
gate node       W 2 um, ng 1, 0.35 V     1.69 to 1.74  1.70   19.0 C
==============  =======================  ============  =====  ========================

The reset switch of 3.8 um is a single finger and takes the single-finger figure. The hold switch of 16.1 um has
two fingers and shows sense its inner drain. For an even finger count the kit gives the drain the same area and
perimeter per um as in the 40 um, four-finger geometry that the fingered figure comes from, so the hold switch takes
that figure, and the run above reads 2.35 fA/um for it against 2.33 fA/um. A single finger leaks about twice as much
per um, and an odd count about 1.4 times as much with three fingers (3.23 fA/um at ff and 85 C, W 30 um, in the same
run). The model does not follow a single finger or an odd count, which a hold switch under 10 um or of 20 to 30 um
would have. With its source on vss, so at VDS of 1.65 V, a single finger's off channel carries 0.43 to
9.7 pA/um at 85 C in the same run (W 4.5 um), but no switch on sense or gate has a side near vss.

The auto-zero switch's drain sits at the gate node, which auto-zero leaves at M1's gate-source voltage. The model
takes that voltage from the tables (0.50 V at the ff 85 C corners, 0.61 V at tt) and scales the figure at 0.65 V by
a junction current in proportion to the voltage plus 0.22 V (gate_junction_scale in
src/fanlight/integrator/model.py). The law was fitted to one-device runs at 0.35 to 0.65 V, and the largest figures
of the three gate-node rows lie within 2.2 % of the model column. tests/test_leakage.py holds it to the one-device
runs at 0.35 and 0.5 V within 3 %. The model leaves out the off channel of the auto-zero switch, which carries a
little of out's current back onto the gate (about 0.5 fA/um at 0.35 to 0.55 V), so its gate term reads high.

benches/leakage.sp runs the phases of the ringdown bench with the drive at rest and only Cp of the resonator on
sense, so no motional current flows. It takes the mean of out over ten cycles from ten cycles after the release and
over the ten cycles that end at the read time. For each setting it prints the drift that this slope gives at the
middle of the read (drift_150_mv and the like) and the current on sense that it implies, Cf at the run's CAP corner
times the slope (leakage_150_fa and the like). The simulator's ground in this bench is vref, because the kit's
cap_cmim has 55 mohm in series with its capacitor. With vss as the ground, the rounding of every solve on the 28
bank units at 1.65 V moved charge onto sense. On an earlier design (M1 of 171.0 um, hold switch of 31.1 um), with
every switch on sense and gate made ideal, that bench read 193 fA at a step of T/10 and -140 fA at T/100 at
ff_cbcs_2v97_85c, against 2.8 and 8.2 fA with vref as the ground. The bench runs at T/10.

With vref as the ground a floor still remains on this design. With the reset, hold and auto-zero switches all made
ideal, the bench read -7.0 fA at ff_cbcs_2v97_85c and 150 fF, -1.0 fA at a step of T/20, -11.9 fA at T/40 and
+2.9 fA with gear integration (the runner of tests/test_leakage.py, 2026-12-22). That is 12 % of the current of the
present switches there, and 0.005 mV of drift, against the tenth that tests/test_leakage.py asks, so that test is a
strict xfail (signoff/pending, unbuilt:check:leakage_floor).

The signoff run of this revision (2026-12-22, schematic) gives at the four 85 C locked corners:

=================  ======  ======  ======  ===================
corner             150 fF  300 fF  600 fF  implied current
                   (mV)    (mV)    (mV)    (fA, 150/300/600)
=================  ======  ======  ======  ===================
ss_cwcs_2v97_85c   0.0354  0.0179  0.0091  59, 60, 61
ff_cwcs_3v63_85c   0.0332  0.0168  0.0082  56, 56, 55
ff_cbcs_2v97_85c   0.0418  0.0215  0.0109  58, 59, 60
sf_cwcs_2v97_85c   0.0347  0.0172  0.0085  58, 58, 57
=================  ======  ======  ======  ===================

At tt and at the three 0 C locked corners, where the row does not run, ``signoff sim signoff/frontend.toml leakage
--schematic`` of this revision (2026-12-22) gave 0.0051 mV (7.7 fA) at tt and -0.0055 to -0.0038 mV at 150 fF at
0 C, inside the bench's floor. The row own_leakage_drift_150 of signoff/frontend.toml, which is the project's own,
holds the 150 fF figure within 2 mV at the four 85 C corners. That is the margin that the sizer keeps on level_150
beyond its budget, so a leakage that the model misses cannot by itself take the level past its limit. The worst
figure, 0.042 mV at ff_cbcs_2v97_85c, is about 2 % of it.

Runs of the leakage bench at ff_cbcs_2v97_85c and 150 fF with the reset, hold and auto-zero switches made ideal
one at a time (the runner of tests/test_leakage.py, 2026-12-22) split the 57.7 fA into about 19.8 fA from the reset
switch, 36.8 fA from the hold switch and 8.4 fA from the auto-zero switch, the last as the current on sense that
moves out alike, over the floor of -7.0 fA. The model gives 22.4, 38.6 and 12.6 fA for the same three, the last
from 4.3 fA on the gate.

At 150 fF the model reads 0.0441, 0.0427, 0.0528 and 0.0437 mV at the four corners in the order of the table, 25 to
29 % above the bench, because it takes the largest process, leaves out the off channel on the gate and does not
subtract the floor. tests/test_leakage.py holds the term to the bench within 30 % at ff_cbcs_2v97_85c at every
setting (0.0528, 0.0266 and 0.0133 mV against 0.0418, 0.0215 and 0.0109 mV), and checks both of the model's paths
there with 1 pA drawn out of a node at 150 fF. Its runs of 2026-12-22 on this design gave a rise of the drift by
0.711 mV out of sense against the model's 0.717 mV, and by 2.06 mV out of the gate against the model's 2.11 mV,
where beta CAZ alone gives 1.45 mV.

The term is part of the budget of ``make size`` on this revision, at most 0.04 mV at 150 fF, 0.02 mV at 300 fF and
0.01 mV at 600 fF.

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
the loop takes it off again in the reset state and in integration. The model has sense and the level move by minus
that residual over k, the share CAZ/(CAZ + M1's input) of a change on sense that reaches the gate (0.938 to 0.951
over the locked corners in ``make size`` of this revision, 1/k of 1.057 at tt). The charge on sense is kept through
the release and the loop brings sense back to the value that the reset state settles to, so residuals left on
sense and across the reset switch when the reset opens move the level by::

    (out - sense residual) - (1/beta - 1) x (sense residual)

1/beta - 1 is Csense/Cf with everything on sense but Cf as beta counts it. With the schematic bank it is 44.8 at tt
and 150 fF and at most 49.0, 24.0 and 11.5 over the locked corners for the three settings (at CAP bcs), and the
extracted bank gives about 1 % less. tests/test_autozero.py checks both relations within 3 % at tt and 150 fF by
drawing 10 ns of current out of the gate or sense 30 ns before az or the reset opens. On this revision (the test's
runner, 2026-12-22) a sense residual of -21.77 uV with +59.10 uV across the switch moved the level by +1.043 mV
against +1.034 mV from the relation. The gate relation misses. Kicks of -20, 10, 20 and 40 uA on the gate moved the
level by 1.205 to 1.217 times the residual, about 1.21, against the model's 1/k of 1.057, so the gate carries more
than the 216 fF that the model puts on it. That case is a strict xfail (signoff/pending, unbuilt:case:gate_share),
and the model's auto-zero charge term, which is taken over CAZ s, shares the miss.

The project's own rows hold each residual so that its share of the level is at most a tenth of the 15 mV limit,
taking k and 1/beta - 1 from the model:

=====================================  ====================================  ==========  ================
rows                                   figures (autozero bench)              limit (mV)  level share (mV)
=====================================  ====================================  ==========  ================
own_az_residual_150, _300, _600        residual_az_gate_150_mv and so on     +/-1.35     1.44
own_unity_residual_150                 residual_rst_sense_150_mv             +/-0.03     1.47
own_unity_residual_300                 residual_rst_sense_300_mv             +/-0.06     1.44
own_unity_residual_600                 residual_rst_sense_600_mv             +/-0.12     1.38
=====================================  ====================================  ==========  ================

The reasoning of the own_az_residual rows does not hold on the bench. Their description in signoff/frontend.toml
takes k of at least 0.932, so that 1.35 mV holds the share to 1.45 mV, but at the 1.21 that the bench shows a
residual of 1.35 mV moves the level by 1.63 mV, 11 % of the 15 mV limit. The residuals that the bench measures are
at most 3.6 uV on the gate, which moves the level by under 5 uV even at 1.21, so the level is far inside its
limit on this design.

The signoff run of this revision (2026-12-22, schematic, one autozero run per locked corner) meets all six rows at
every corner. The table gives the sizer's phase margins at nominal ibias, the worst over the settings
(build/sizing/integrator.report of ``make size`` on this revision), beside the bench's figures, the worst over the
settings, for the node that each unity-gain loop holds (the gate in auto-zero and sense in the reset state after
the hold opens), for out after the release and for the residuals when az and the reset open. Overshoot is in
percent of the step.

=================  ========  ========  ========  =========  ========  =========  ========  =========  =========
corner             margin,   margin,   gate      gate       sense     sense      out       gate       sense
                   reset     az        settling  overshoot  settling  overshoot  settling  residual   residual
                   (deg)     (deg)     (ns)      (%)        (ns)      (%)        (ns)      (uV)       (uV)
=================  ========  ========  ========  =========  ========  =========  ========  =========  =========
tt                 82.6      89.2      53.9      0.00       46.5      0.00       177.1     +2.26      -0.136
ss_cwcs_2v97_85c   78.6      92.2      77.3      0.00       45.6      0.03       170.2     +3.56      -0.275
ss_cbcs_2v97_0c    79.1      91.8      60.7      0.00       45.5      0.02       191.8     +1.64      -0.023
ff_cbcs_3v63_0c    85.2      87.2      49.2      0.00       45.0      0.00       191.2     +1.51      -0.076
ff_cwcs_3v63_85c   83.9      88.1      58.1      0.00       38.6      0.00       168.4     +3.33      -0.312
ff_cbcs_2v97_85c   84.2      90.4      59.2      0.00       39.5      0.10       199.4     +1.83      -0.162
sf_cwcs_2v97_85c   80.4      92.9      73.9      0.00       44.1      0.00       169.8     +3.40      -0.283
fs_cbcs_3v63_0c    84.3      87.2      47.8      0.00       48.4      0.00       190.6     +1.57      -0.076
=================  ========  ========  ========  =========  ========  =========  ========  =========  =========

The worst margins over the ibias scales are 78.0 degrees in the reset state at ss_cwcs_2v97_85c and 87.0 degrees in
auto-zero at ff_cbcs_3v63_0c, and the bench shows the well-damped steps that such margins give. The gate returns
with no overshoot from the 82 to 112 mV that the start of auto-zero throws it, and sense recovers from the hold
switch's injection (0.8 to 3.3 mV) with an overshoot of 0.10 % at most, both well inside their phases (200 ns of
auto-zero and the quarter period of 126.7 ns from the drive stop to the release). Out, through which each loop
charges the node it holds, goes past its final value by up to 24.0 mV after auto-zero starts and by 4.0 mV after the
hold opens. That is the drop across the auto-zero or reset switch while the held node comes in without overshoot,
and not ringing. After the reset closes every node settles within 105.5 ns, inside the 200 ns before the drive
stops. In the gap before the reset closes out is in open loop and moves by 66 mV to 1.26 V (at ss_cbcs_2v97_0c),
which the closing reset takes back, so that phase is not held to a time. The residuals are at most 3.56 uV on the
gate and 0.31 uV on sense, at most about 1 % of the rows' limits. The bench runs on the schematic only.

Results on the schematic
------------------------

The figures are from the signoff run of this revision (2026-12-22, schematic, its spec/values.csv). Every row in
the table holds at every locked corner. With the amplifier's extracted netlist in place of its schematic, psrr_150
and psrr_300 fail at every locked corner.

=================  ======  ======  ======  ======  ======  ======  =====  =====
corner             zt_150  zt_300  zt_600  psrr    psrr    psrr    idd    noise
                                           150     300     600     uA     mV
=================  ======  ======  ======  ======  ======  ======  =====  =====
tt                 0.927   0.966   0.983   32.6    38.3    44.1    46.4   0.928
ss_cwcs_2v97_85c   0.847   0.881   0.897   32.6    38.2    44.0    55.3   0.933
ss_cbcs_2v97_0c    1.017   1.067   1.089   30.8    36.3    42.2    42.2   0.984
ff_cbcs_3v63_0c    1.019   1.067   1.088   32.0    37.6    43.4    42.3   0.978
ff_cwcs_3v63_85c   0.849   0.882   0.896   33.7    39.4    45.3    55.3   0.928
ff_cbcs_2v97_85c   1.014   1.065   1.087   31.2    36.8    42.6    55.3   1.136
sf_cwcs_2v97_85c   0.847   0.881   0.896   33.0    38.6    44.4    55.2   0.935
fs_cbcs_3v63_0c    1.019   1.068   1.088   31.9    37.5    43.4    42.3   0.975
=================  ======  ======  ======  ======  ======  ======  =====  =====

Beside these, the comparison that ``make compare`` runs (fanlight.compare on build/sizing/integrator.json and
these values) gives the sizer's schematic-bank predictions within 0.83 % in zt, 1.11 dB in supply rejection,
0.64 % in supply current and 1.14 % in noise, and every signed level and Monte Carlo bound within 2 mV (Ring-down
bench). The predictions with the extracted bank, which the search sizes against, lie 2.5 to 4.3 % below the
measured zt, because the extracted groups are 2.3 % larger and carry their top- and bottom-plate parasitics. The
40 dB stretch rows of supply rejection are missed at every corner at 150 and 300 fF and met at 600 fF, and the
1 mV stretch row of noise is missed at ff_cbcs_2v97_85c alone. The level rows are given under Ring-down bench.

The noise comes mostly from the bias branch: at tt and 300 fF the sizer (``make size`` of this revision) gives
0.524 mV each for the receiver and the sink, the mirror diode 0.393 mV, M1 0.293 mV and the load 0.206 mV.
The 1:8 mirror carries the bias branch's noise into the load.

The AC benches hold the integrate state as DR-2 asks (Design review record, First review): the voltage that the
auto-zero operating point stores on CAZ (1.042 V at tt in the signoff run's zt bench) in series with 1 MH across
CAZ, and 1 MH from out to sense. Out sits at 1.648 V in every AC bench at tt. Switched transients with real phases
(auto-zero, reset, release of hold and reset, then a sine of 30 nA into sense or 10 mV on vdd) in
tests/test_transient.py gave the switched figures below on this design (the test's runner, 2026-12-22), beside
the AC figures of the signoff run:

=================  =======  =============  =============  ==================
corner             setting  zt switched    zt AC          psrr switched, AC
=================  =======  =============  =============  ==================
tt                 150      0.9272         0.9271         32.57, 32.60 dB
tt                 600      0.9829         0.9830         44.11, 44.12 dB
ss_cwcs_2v97_85c   150      0.8470         0.8471         32.48, 32.59 dB
ss_cwcs_2v97_85c   600      0.8968         0.8968         44.01, 44.04 dB
=================  =======  =============  =============  ==================

The 1 MH elements do not move the noise figure down to 10 kHz. tests/test_noise_hold.py runs the noise bench at
tt with them at 1 kH, 0.1 MH, 1 MH and 10 MH, and requires the figures at 0.1 and 10 MH within 0.1 % of the one at
1 MH and the one at 1 kH more than 2 % above it. Its signoff sim on this revision (2026-12-22) gave 0.92835 mV at
1 MH. 0.1 MH raised the figure by 0.013 % and 10 MH lowered it by 0.001 %, while 1 kH raised it by 5.5 % (0.979
against 0.928 mV).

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

Until the design before the last re-sizing the switch from each group's bottom plate to vref was a transmission
gate. At vdd 0 the p+ diffusion of its PMOS on vref is forward-biased into the n-well on vdd, and its gate, on the
select, is at 0 V, so the PMOS also passes vref to the bottom plate, where the PMOS of the gate to out conducts into
its own well. The path was found in a copy of the netlist with the n-well of every bank PMOS on a net of its own,
fed from vdd through a 0 V source, whose currents were read at the bench's operating point at vdd 0.
tests/test_powerup.py repeats the probe on the present netlist with the PMOS put back, and its runner on this design
(2026-12-22) gave 1.696 mA from vref at tt. Of this, 0.442 mA left through the well of each of the three PMOS
switches to vref (78 % in all), 0.092 mA through the well of each PMOS switch to out (16 %), and the rest through
out into the PMOS cascode and the load.

The switch to vref is now an NMOS alone, with its gate on the select's complement and its body on vss, so every
diffusion on vref is n+ in the substrate and reverse-biased. An unselected group's switch has vdd on its gate, 1.32
V above vref at 2.97 V. An operating point of the switch alone with 10 mV across it at vref (a scratch deck, not
kept) gives 10.3 kOhm at ss, 2.97 V and 85 C and 3.7 kOhm at tt, against 5.6 and 2.8 kOhm for the transmission
gate. The switch only holds an unselected bottom plate at vref, and 10.3 kOhm with the 600 fF group sets a pole at
26 MHz, 13 times fres. The sizer no longer counts the PMOS's overlap and junction on the selected group's bottom
plate. At the sizes of the design before the last re-sizing (M1 of 171.0 um, hold switch of 31.1 um) that raised
the predicted supply rejection by up to 0.16 dB and moved no other prediction by more than 0.0002 in zt. The search
with the change took the sizes of this revision (Sizes), and the netlist is built from them.

The powerup bench on the present netlist with the PMOS switches to vref put back (the runner of the project's
tests, 2026-12-22), and ``signoff sim signoff/frontend.toml powerup --schematic --corner NAME`` on the netlist as it
is (2026-12-22, the bench at reltol 1e-5), gave:

=================  =========  ==========  ========  ========  =======  ============  ============
corner             before     before,     after,    after,    spread   out in        idd in
                   at vdd 0   under 1 uA  1 ms      10 us     (mV)     auto-zero     auto-zero
                   (mA)       from (V)    (nA)      (uA)               (V)           (uA)
=================  =========  ==========  ========  ========  =======  ============  ============
tt                 1.695      1.246       26.2      2.62      0.009    0.6084        46.41
ss_cwcs_2v97_85c   1.781      1.261       24.2      2.43      0.007    0.6416        55.26
ss_cbcs_2v97_0c    1.611      1.184       22.6      2.26      0.008    0.6936        42.17
ff_cbcs_3v63_0c    1.714      1.262       27.8      2.78      0.009    0.5537        42.31
ff_cwcs_3v63_85c   1.868      1.337       29.9      3.00      0.003    0.5011        55.34
ff_cbcs_2v97_85c   1.868      1.338       22.5      2.26      0.007    0.5010        55.26
sf_cwcs_2v97_85c   1.845      1.317       24.3      2.44      0.007    0.6064        55.25
fs_cbcs_3v63_0c    1.636      1.204       27.7      2.77      0.018    0.5885        42.28
=================  =========  ==========  ========  ========  =======  ============  ============

With the NMOS switch, vref gives no conduction current at any corner, and the 10 us ramp draws at most 3.00 uA
from it to charge sense, CAZ and the bank. In every run and state the supply current lies within 0.001 uA of the
supply bench's operating point, sense sits at vref in auto-zero and out and gate sit at M1's gate-source voltage.
Every start ends in the same state within 0.018 mV at every locked corner. The bench ran at reltol 1e-4 until
this revision. In the signoff run at 5d5e242 (2026-12-22) the out_high and out_low runs at fs_cbcs_3v63_0c then
ended the integrate state with out 3.56 mV above the other three, while gate and sense agreed within 0.03 mV, and
the other corners agreed within 0.070 mV. The log showed two starts from ngspice's transient operating point after
gmin and source stepping failed. At reltol 1e-5 every run there starts from the transient operating point and all
five end within 0.018 mV, so the spread came from the simulator's tolerance and not from a second stable state.
The bench now runs at 1e-5, which takes 13.7 s against 10.1 s at that corner. Because the spread is about 60 times
under its limit, the powerup bench in signoff/frontend.toml states that start_spread_mv is printed in mV
(as_printed), which signoff otherwise questions. Three rows of our own in signoff/frontend.toml hold these figures
at every locked corner:

===================  =====  ==================  ===========================
row                  limit  figure              worst on the schematic
===================  =====  ==================  ===========================
own_vref_forward_ua  1 uA   vref_slow_peak_ua   0.030 uA, ff_cwcs_3v63_85c
own_vref_inrush_ua   10 uA  vref_peak_ramp_ua   3.00 uA, ff_cwcs_3v63_85c
own_start_spread_mv  1 mV   start_spread_mv     0.018 mV, fs_cbcs_3v63_0c
===================  =====  ==================  ===========================

All three are met at every locked corner. The circuit before the mend misses the
first two at every locked corner. At reltol 1e-4 it also misses own_start_spread_mv at ff_cbcs_2v97_85c (3.54 mV) and
ff_cwcs_3v63_85c (2.92 mV), in the integrate state, where out ends higher in some runs and not in others. On the
design before the last re-sizing the same miss was seen there, and with reltol 1e-5 at ff_cbcs_2v97_85c out
drifted alike in the two runs tried (ramp and out_high), while the mended circuit of that design showed no drift
there at either tolerance. The chip's vref source must supply the charge that the ramp draws, and the datasheet is
to give that current with the bound of own_vref_inrush_ua.

The mend moved the other benches little on the design before the last re-sizing. signoff sim of zt, psrr, noise
and supply at the locked corners on both circuits of that design (2026-12-22, schematic) moved zt by at most
0.0009 (0.8485 to 0.8476 at 150 fF and ss_cwcs_2v97_85c) and noise by at most 0.001 mV, left idd unchanged and
raised psrr by 0.14 to 0.25 dB, because out lost the PMOS junction and overlap on vdd. The ringdown bench moved
the level by at most 0.09 mV but at two points. At ss_cwcs_2v97_85c the trim code at 300 fF went from 26 to 27,
which took the level from -3.02 to -1.79 mV, and at sf_cwcs_2v97_85c the level at 150 fF went from -2.96 to
-2.50 mV with the same code. These runs have not been repeated on the present design.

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
150      0.921   0.241   -0.680    ss_cbcs_2v97_0c
300      0.461   0.241   -0.220    ss_cbcs_2v97_0c
600      0.230   0.241   +0.011    ss_cbcs_2v97_0c
=======  ======  ======  ========  ================

The room is set at the high end, where the PMOS load and cascode under the stacked diode leave out at most
1.89 V at ss_cbcs_2v97_0c and ibias x 1.1, while the low end there is at 0.84 V. tests/test_swing.py holds A0
to a hand figure and has the cases just past and just inside each of the two limits.

The clipping costs the level too little to bind the swing. A probe of an earlier design (M1 of 134 um, hold switch
of 297.8 um) at 150 fF (2026-12-22, the ring-down from the drive stop with an ideal release, at the four 2.97 V
locked corners and at tt, with runs at 0 and 50 mV of drive beside the 200 mV one) found out swinging from 0.72 to
2.42 V. The PMOS cascode left saturation by up to 0.34 V at ss_cbcs_2v97_0c, and the NMOS cascode by up to 0.16 V at
ff_cbcs_2v97_85c, while M1 and the load stayed saturated. The level after the ring-down departed from the linear
figure (the 0 mV level plus four times the step to 50 mV) by 0.56 to 0.94 mV at the 2.97 V corners against 0.69 mV
at tt, where almost nothing clips, and the level was a smooth quadratic in the drive with no kink. Sense peaked 5.6
to 6.4 mV from its rest, 1.4 to 2.7 % more than linear. The swing therefore stays a warning. The probe has not been
repeated on this design.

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
against netlists written for that probe and not kept, so those cells have no LVS in CI yet.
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
