Design review record
====================

The plan went through a design review before any design work. Its findings (DR-1 to DR-10) are listed below with
the fix taken into the plan and the test or run that covers each. A second set of cases (C2-1 and C2-2) was found
later by reading the plan and the specification, and each was run in the shortest simulation that shows it, where
one could be run. The rules that those cases add to the plan were then given to a reviewer who had only the
specification, the plan and the two rules, and its findings are R-1 to R-5. The findings RS-1 to RS-5 concern the
release scheme and changed the level model and the order of release schemes. A reviewer of the integrator at
schematic level gave I-1 to I-5, and the review of the ring-down plan gave RL-1 to RL-5, of which RL-1 to RL-4
are answered with the bench that measures the level. Where nothing covers a finding yet, the entry says so and names the part that
will, and signoff/pending holds that part. The last section records the release schemes, level models, circuits
and sizings that the present design replaced.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The level after ring-down is vref + A0 sin(phi), with A0 = 853 mV at 150 fF. A release 1 ns late moved the
       level by 7.6 mV. An ideal integrator released after 250 us of simulated excitation with a 5 ns step read
       151 mV, because the phase error grows with every simulated cycle.
     - high
     - The reset opens at a motional-current peak. The ringdown bench starts the resonator from .ic and releases a
       quarter period after a current zero. The sizer adds A0 w dt for the spread dt of the reset switch's turn-off
       delay, and the datasheet states the release accuracy that the timing logic needs.
     - Nothing yet. The ringdown bench (with its half-step test at tt), the sizer and the datasheet will.
       tests/test_release_charge.py already starts a behavioural resonator from .ic and releases at a peak.
   * - DR-2
     - AC benches that tied sense, out and the gate through 1 MH held out at Vgs1 instead of vref, and at 85 C the
       zt ratio read 0.01.
     - high
     - M1's gate is a port. The AC benches hold the auto-zero operating point with a DC source and 1 MH across CAZ and
       1 MH from out to sense, print the DC level of out, and are compared with switched transients at tt and at one
       2.97 V corner.
     - benches/zt.sp, psrr.sp and noise.sp hold the state this way and print the DC level of out.
       tests/test_transient.py compares zt within 5 % and psrr within 2 dB with switched transients at tt and at
       ss_cwcs_2v97_85c, and tests/test_noise_hold.py scales the 1 MH elements. Their figures are in Integrator,
       Results on the schematic.
   * - DR-3
     - An off hv PMOS on the gate net couples 0.44 fF per um and leaks 3.8 pA at ff, 85 C and 3.63 V. One fF from vdd
       to the gate gave -32 dB at 150 fF, and a 4 um PMOS switch gave 21.6 dB against 26 dB. Its leakage moved the
       level by 46 mV.
     - high
     - NMOS-only switches with the body on vss on the gate and sense nets. The supply model adds injection into
       sense and into the gate, and the level model adds leakage. The gate net is shielded like sense.
     - The reset, auto-zero and hold switches are NMOS with their bodies on vss, and tests/test_integrator.py
       fails if a PMOS touches the gate or sense net. The sizer's supply model names terms for sense and for the
       gate but does not model them, because no element couples vdd to either net until the extracted couplings
       from vdd to sense and to the gate feed them. The level model carries the leakage term. benches/psrr.sp
       measures the supply rejection on the schematic (Integrator, Results on the schematic), and the divider
       fault (tests/faults/pmos_divider.patch) is caught by psrr_150. The switch cell, the leakage bench, the
       extracted couplings and the layout check come with the layout.
   * - DR-4
     - 33 corners and 30 Monte Carlo samples over three settings need 189 ring-down transients of 54 to 119 s each,
       85 to 190 minutes on two cores, against 60 minutes of CI.
     - high
     - Locked corners are tt and seven extremes. Every other crossing runs outside CI in ``make crossings``. The
       ring-down starts from .ic and saves three vectors, for about 8 s of CPU per setting.
     - .ci/run prints the wall time of every stage. ``make crossings`` runs the shortest benches at every
       crossing outside CI (Crossings). The ring-down budget is not measured yet, because the ringdown
       bench is not built.
   * - DR-5
     - Calibration changed the sizes in build/, which CI did not rebuild, so either [[rebuilt]] failed or what was
       signed off was not calibrated.
     - medium
     - inputs/parasitics.toml is generated, committed and read by the sizer, and CI fails when an extracted value has
       moved by more than 2 %. [[rebuilt]] compares committed views with copies built under build/.
     - The [[rebuilt]] entries for the netlists, the LEF and the bench includes. ``make calibrate`` writes the
       extracted bank's figures into inputs/parasitics.toml, which the sizer reads, and ``make test`` extracts the
       bank again and fails when a figure has moved by more than 2 % (``make check-calibration``). The integrator's
       own nets are calibrated once its layout exists.
   * - DR-6
     - A bank of 9.4 fF units missing one unit gives 63/16 = 3.94, inside 3.92 to 4.08, so the tiler fault passed. A
       divider patch in the netlist template alone left the extracted layout unchanged. Text tables of 3.8 GB were
       not copied into fault copies.
     - medium
     - A unit of at least 37.5 fF. The divider patch draws the divider in the assembly too. Tables go to npz.
     - The unit floor in the bank plan and its cases in tests/test_settings.py. The faults tiler_drops_unit_ratio
       and tiler_drops_unit_lvs, which signoff catches at a ratio of 3.752. The divider fault
       (tests/faults/pmos_divider.patch) draws the divider in the template and fails psrr_150 at -12.5 dB; it is
       to be drawn in the assembly too once the layout exists. The tables are npz, and every fault lists them in
       its needs.
   * - DR-7
     - At ss, 85 C, 2.97 V and CAP wcs beta is about 2.3 % at 150 fF, so T(fres) of 1.85 needs 0.67 mS and 35 to
       47 uA in M1, and a 1:1 reference diode takes the total past 100 uA.
     - medium
     - The mirror ratio is a sizer variable of at least 1:4.
     - The mirror ratio is a variable of the sizer with a floor of 4, and tests/test_integrator.py checks the load
       against it. The search took 8, and benches/supply.sp measures the supply current (Integrator, Results on
       the schematic).
   * - DR-8
     - trnoise does not repeat between runs, so fixed-seed study runs would not reproduce.
     - low
     - The study draws its noise in Python from fixed seeds and reads it from files.
     - Nothing yet. The counting study will.
   * - DR-9
     - The band-pass RC product spans -19 % to +21 %, so a fixed design misses f0 within 10 %.
     - low
     - A trim over -17 % to +23 % of f0. C2-2 adds how the code is held.
     - Nothing yet. The band-pass sizer and its bench will.
   * - DR-10
     - Stability in the unity-gain auto-zero and reset states, where beta is near 1, was not settled.
     - open
     - The autozero bench prints overshoot and settling there, and the sizer checks phase margin there.
     - The sizer keeps the phase margin at least 65 degrees in the reset and auto-zero states at every setting,
       and its worst are 79.4 and 84.3 degrees. benches/autozero.sp, run on the schematic at every locked
       corner, shows the gate in auto-zero and sense in the reset state settling inside their phases with at
       most 0.034 % overshoot, and the rows own_az_residual_* and own_unity_residual_* hold what is left when
       az and the reset open to a tenth of the level limit (Integrator, Auto-zero settling).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C2-1
     - At 150 fF the OTA in unity gain sinks the motional current, so at the 1.59 uA peak sense sits I0/gm from
       balance, and Csense (6.38 pF) moves that charge onto Cf at release. The case held. A behavioural OTA gave
       -69.2 mV at 1 mS, -36.3 mV at 2 mS and -19.7 mV at 4 mS. These lie 2.5 %, 7.5 % and 17 % beyond
       I0 Csense/(gm Cf), as the remainder of 1.7 to 2.8 mV does not shrink with gm. They lie within 0.2 mV of a
       fuller hand figure that adds the charge the current still delivers after release and the phase lag of the
       sense node (R-3 corrects the first of these). Releasing Csense/gm after the peak cancels it at one gm only: a gm 15 % off
       leaves about 10 mV at 1 mS. With the 300 and 600 fF groups apart, as in this bank, Csense is nearer 6.8 pF.
     - high
     - The sizer's level model carries the term at every corner, and the ringdown bench keeps releasing a quarter
       period after a current zero. A delay tuned at one corner does not count (Integrator, Output level). The
       circuit that meets 15 mV is chosen with the integrator.
     - tests/test_release_charge.py holds the behavioural case at 1 mS within 3 % of the hand figure, and at 2 mS
       as an expected failure. The integrator's ringdown rows stay open in signoff/pending, and the case is listed
       there as unbuilt:case:release_charge.
   * - C2-2
     - ff_cbcs_3v63_0c and ff_cbcs_2v97_85c are one die at two operating points. A trim searched at each corner may
       use two codes, and if one code gives 1.15 and 0.90 at the two, no single code fits both (1.28 against
       1.1/0.9 = 1.22) while both rows pass. Not simulated, because the band-pass is not built.
     - medium
     - The code is searched once for each process, CAP and RES combination at 3.3 V and 27 C and held at the
       corner's own supply and temperature (Band-pass, Trim).
     - Nothing yet. The band-pass bench will. The case is listed in signoff/pending as unbuilt:case:trim_held.

Review of the added rules
-------------------------

The reviewer ran behavioural decks and kit devices in ngspice and computed the rest. It found the Csense term
of C2-1 in a second simulation with the decay removed (69.6 mV at 1 mS against 70.4 mV from the hand calculation).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R-1
     - With the OTA in unity gain until release, ss_cwcs_2v97_85c at 150 fF (Cf 165 fF, Csense at least 6.47 pF)
       needs about 4.5 mS for 15 mV. The peak gm/ID of sg13_hv_nmos there is 23.5 /V, so M1 alone needs about
       193 uA against the 100 uA limit. At 300 fF, 2.1 mS needs about 112 uA with the diode branch.
     - high
     - The release scheme is chosen before sizing (Integrator, Output level). The level rows stay open.
     - Nothing yet. signoff/pending holds frontend:spec:level_* and unbuilt:case:release_charge.
   * - R-2
     - A kit NMOS hold switch of L 0.45 um from sense to vref, released in 1 ns at the current peak, needs W of at
       least 4.6 um at ss_cwcs_2v97_85c and at most 2.9 um at ff_cbcs_3v63_0c. At 4 um the levels were -21.3 and
       +41.1 mV.
     - high
     - The level model adds I0 Ron Csense/Cf, the injected charge and the turn-off spread of the releasing device,
       and the scheme is shown at both corners on a schematic bench before layout (Integrator, Output level).
     - The ringdown bench shows the hold scheme at every locked corner (Ring-down at schematic level, below); its
       terms one at a time wait in unbuilt:case:release_charge.
   * - R-3
     - After full ring-down the decay term is I0/(w^2 tau Cf), 1.44 mV at 150 fF, not twice that, so a model that
       takes the factor 2 lies 1.44 mV from the bench.
     - low
     - The model uses I0/(w^2 tau Cf) with tau = 2 Lm/Rm, and the bench averages whole cycles from release.
     - The ringdown bench takes the level two decay times after the release and subtracts the charge still to
       come (Integrator, Ring-down bench). The sizer's budget leaves this term out, because the bench corrects for it.
   * - R-4
     - Only tt among the locked corners runs at 3.3 V and 27 C, so C2-2's search runs at a point that signoff never
       lists, and a bench cannot change {vdd} or the temperature that signoff gives it.
     - medium
     - The search runs in the same deck with its own source and temperature and prints the code as a figure, so
       no run depends on another (Band-pass, Trim).
     - Nothing yet. The band-pass bench will, and unbuilt:case:trim_held holds it. ``make crossings`` has no
       band-pass bench yet. It hands every crossing of its benches to one pool of parallel jobs in no set order
       and sorts the results afterwards.
   * - R-5
     - No resistor and no trim step are named. From 27 to 85 C rppd moves +1.0 %, rhigh -12.6 % and rsil +18.1 %,
       so with rhigh a code held from 27 C gives f0/fres of 1.145 at ff_cbcs_2v97_85c, past 1.1.
     - medium
     - rppd for the constant-gm resistor, and a trim step whose half plus the drift stays inside 10 %.
     - Nothing yet. The band-pass sizer will; unbuilt:case:trim_held holds it.

Review of the release scheme
----------------------------

RS-1 to RS-5 changed the level model and the order of release schemes. They are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RS-1
     - The plan weighted the reset switch's resistance by Csense/Cf, which asks for about 64 ohm, while the switch
       across Cf only sets out - sense = i R.
     - high
     - The level model takes I0 (Csense/(gm Cf) + R), and the reset switch is sized for its injection with R bounded
       by the reset state's phase margin.
     - The sizer's level model carries both terms (src/fanlight/integrator/model.py, level_terms), and the search
       sizes the reset switch (Integrator, Sizes) with its phase margin in the reset state kept at 65 degrees or
       more (Integrator, Sizer). The ringdown bench measures the level (Ring-down at schematic level, below).
   * - RS-2
     - One fixed delay with ibias +/-10 % does not fit 100 uA.
     - high
     - Scheme 1 is recorded as failing on paper and scheme 2 trims the delay per die with a PTAT ibias.
     - The sizer prints scheme 1's budget, which fails (Earlier attempts, below). Scheme 2's budget at 150 fF
       keeps the sizer's 2 mV margin on the present design, and the ringdown bench meets the level rows
       (Integrator, Output level and Ring-down bench).
   * - RS-3
     - The release at the simulated current peak is not what the timing logic sees; the hold switch's resistance
       delays the current by Cp R_hold.
     - high
     - The release is a drive zero crossing plus a quarter period plus td, and the sizer adds Cp R_hold and its
       spread to the budget.
     - The ringdown bench releases from the drive's zero crossing (Ring-down at schematic level, below). On that
       bench, which starts the resonator at an ideal phase, the hold switch's Cp R_hold does not reach the level,
       because the hold switch opens a quarter period before the release, so the budget does not carry it (Level
       model against the bench, below).
   * - RS-4
     - A replica delay (scheme 3) tracks Z only in its ramp.
     - high
     - Scheme 3 comes last, with its spread and cornerCAP tracking in the model before it is built.
     - Nothing yet. Scheme 3 is not needed while scheme 2 fits the budget on paper.
   * - RS-5
     - The level's worst case (150 fF, 85 C, ibias -10 %) is in no locked corner.
     - medium
     - ``make crossings`` runs the ringdown at 150 fF at ibias +/-10 % and the Monte Carlo away from the trim point.
     - The sizer evaluates every row at ibias 0.9, 1 and 1.1. ``make crossings`` runs the ringdown at 150 fF at
       every crossing and at every setting at the locked corners, each at ibias 0.9, 1 and 1.1 with its trim
       searched at the same scale, and the Monte Carlo of 30 samples at the two drift points for 300 and 600 fF
       (Crossings). signoff runs the 150 fF Monte Carlo at those points as rows of our own (Integrator, Monte Carlo
       away from the trim point).

Review of the integrator at schematic level
-------------------------------------------

The circuit, the benches, the sizer's model and its search were given to a reviewer who had only the
specification, the plan and a list of the changes, and who ran the committed netlists in its own decks. Its
findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - I-1
     - With the ibias port on the stacked PMOS diode, 10 fF from the port to vss took psrr_150 to 25.6 dB at tt
       and 24.6 dB at ff_cbcs_2v97_85c, and 200 fF to 1.4 dB, because the current through that capacitance is
       drawn out of the mirror node and multiplied by the load.
     - high
     - ibias is received in a cascoded NMOS diode pair and mirrored, cascoded, into the PMOS stack. The benches give
       the port 50 fF to vss from inputs/settings.toml, and the sizer models it.
     - tests/test_bias_port.py holds psrr_150 over the port's wire from 1 aF to 0.5 pF (Integrator, Circuit). The
       sink must be cascoded, because an uncascoded one failed as well (Earlier attempts, below).
   * - I-2
     - Half the reset switch's intrinsic channel charge underestimated the injection's drift with supply about 1.8
       times: a transient gave 1.24 fC more for 0.33 V more gate drive, 60 % of the whole gate charge with the
       overlaps.
     - medium
     - The injected charge is 60 % of the gate charge with overlaps over the drive, and the overlap alone for the
       rest of the edge.
     - The level model (ON_SHARE in the model) and the ringdown bench's levels (Ring-down at schematic level,
       below).
   * - I-3
     - The offset between the auto-zero and integrate states, -2.2 to -5.0 mV on the benches, drifts by about
       1.1 to 1.9 mV from the trim point and was not in the budget.
     - medium-low
     - The budget adds the drift of that offset and of the auto-zero switch's charge over CAZ.
     - The level model's offset and autozero terms (Integrator, Output level) and the ringdown bench's levels.
   * - I-4
     - The predictions lay 2 to 3 % below the schematic benches, more than the extracted parasitics on sense and
       out explain (1.1 % at 150 fF).
     - low
     - The rest is the extracted groups' own 2.3 % more capacitance, which the schematic bank lacks. The sizer
       now also predicts with the schematic bank, and ``make compare`` holds each measurement to the predictions
       of its own netlist.
     - ``make compare``, whose agreement with the schematic benches is given in Integrator, Results on the
       schematic, and tests/test_compare.py for the choice of set.
   * - I-5
     - If td is made by a delay element, each 1 % of its drift costs about 1.2 mV at 150 fF.
     - low
     - The datasheet states the drift of td that the level allows.
     - Nothing yet. The datasheet is not written; signoff/pending holds it.

Ring-down at schematic level
----------------------------

The ringdown bench (Integrator, Ring-down bench) now measures the level at every locked corner. What covers the
findings that waited for it:

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - id
     - covered by
   * - DR-1
     - The bench releases at a drive zero crossing plus a quarter period plus the trimmed td, and the level rows
       are measured at every corner (signoff, level_150, level_300, level_600).
   * - RS-1
     - tests/test_level_terms.py compares the reset switch's terms, the hold switch, the auto-zero switch and Cp
       one at a time with the bench at tt (Level model against the bench, below). The amplifier's own offset
       misses (signoff/pending, unbuilt:case:level_offset).
   * - RS-2
     - Scheme 2 runs in the bench: the code is searched at 3.3 V and 27 C and held at the corner. With the reset's
       gate on a regulated level (the attempts below) it meets every level row at every locked corner.
   * - RS-3
     - The bench releases from the drive's zero crossing, not from the simulated current peak. The excitation
       itself, with its Cp R_hold lag, is not simulated: the bench starts from the ideal state at the stop.
   * - RS-3, excitation
     - Started from the excitation's own steady state, the hold switch's lag does reach the level. Its resistance
       follows vdd through its gate, and level_150 fails at ss_cwcs_2v97_85c and sf_cwcs_2v97_85c (signoff/pending,
       frontend:spec:level_*0).
   * - I-2 to I-4
     - Their terms are inside the measured levels. On the design before the attempts below, the sizer's unsigned
       budget predicted 13.65 mV at worst and the bench measured 15.02 mV at ff_cbcs_2v97_85c, a corner where the
       budget gave less, so the budget is not a bound.
   * - RL-1
     - Not as planned: the level must be taken two decay times after the release, so a run costs about 9 s of
       CPU, not 4 s (signoff/pending, unbuilt:check:ringdown_cost). A step of T/50 moved the held level at
       ss_cwcs_2v97_85c by 1.7 mV through a changed code, so the step stays T/100. The Monte Carlo at the two drift
       points runs in CI at 150 fF alone, two transients a sample, and at 300 and 600 fF in ``make crossings``.
   * - RL-2
     - A probe of the ring-down at the 2.97 V corners (Integrator, Limits of this revision) found the clipping
       worth under 1 mV of level, so the swing stays a warning and the bias is kept.
   * - RL-3
     - ``option temp`` is set after the last ``reset`` of each trim run, and tests/test_ringdown.py checks the
       trim's bias witness at ss_cwcs_2v97_85c.
   * - RL-4
     - The turn-off is the control edge's time to the switch's source plus its threshold. The ringdown bench,
       which starts the resonator at an ideal phase, found no Cp R term: the hold switch opens a quarter period
       before the release, and making it ideal moves the level by under 0.4 mV at every locked corner, so the
       sizer does not carry it. Each term is checked against the bench one at a time (Level model against the
       bench, below).

The first signoff run of the bench, on the design sized with the reset switch's gate driven from vdd (reset
1.9 um, hold 297.8 um, ibias 8.54 uA), missed level_150 at ff_cbcs_2v97_85c with -15.02 mV and kept less than
3 mV at the other 2.97 V corners. Four attempts were run on the bench at ff_cbcs_2v97_85c and, where they helped,
at every locked corner (2026-12-22, copies of the netlist and bench changed one at a time):

1. Diagnosis. With the reset switch made ideal the drift from the trim twin at td = 0 fell from -11.9 to -2.4 mV,
   with the hold switch ideal it stayed at -12.3 mV, and without Cp it was -10.4 mV. The reset switch carried
   about 9.5 mV of it: injection about -5.8 mV, on-resistance -2.8 mV and the turn-off about -1 mV, all in the
   same sense, because a lower supply lowers the switch's gate drive.
2. Resizing. A reset switch of 1.0, 1.3 and 3.8 um gave -13.27, -13.06 and -19.25 mV, and a hold switch of 150
   and 450 um gave -14.60 and -12.57 mV. Resizing trades one reset term against the other and does not fix the
   row.
3. A dummy switch on sense driven in anti-phase from vdd. 1.4 um gave -6.25, -6.54 and -6.06 mV at worst over the
   eight corners, but it puts a vdd-driven gate on sense, which the plan forbids for supply rejection, and a
   dummy on out did nothing.
4. The reset's gate from a level that does not follow vdd. At 3.3 V with the 1.9 um switch the worst levels were
   -6.40, -3.86 and -3.26 mV, and at 2.8 V, a level that a regulator can hold from the 2.97 V supply, with a
   3.8 um switch -4.54, -3.28 and -2.60 mV.

The design takes attempt 4. The reset switch's gate is driven from a regulated 2.8 V level (reset_gate_v in
inputs/settings.toml) and the sizer models the switch at that level. The sizer then re-sized the whole
amplifier, and re-sized it again after the level model was checked against the bench (below). The level
moved by about 48 mV per volt of the reset's level in attempt 4, so the rail must stay within about 40 mV over
supply and temperature, which the datasheet must state (signoff/pending, unbuilt:view:datasheet).

Level model against the bench
-----------------------------

The sizer's signed level after the trim missed the ringdown bench by up to 4.3 mV at 150 fF, so each term was
compared with the bench one at a time. At tt and at every locked corner and trim twin of the design before this
one (M1 121.9 um, hold switch 60.9 um), the bench ran without the trim (td = 0) with one part changed at a time:
the reset, hold or auto-zero switch replaced by an ideal switch (1 ohm, opening at the start of its control edge),
Cp left out, and all of these together with and without the drive (2026-12-22, copies of the deck, 14 corners and
trim twins, three settings). Four findings changed the model:

1. On this bench, which starts the resonator at an ideal phase, the hold switch is no term. It opens at the drive
   stop, a quarter period before the release, while the closed reset holds sense, so its Cp R delays nothing that
   the release sees. Making it ideal moved the level by -0.36 to +0.04 mV, where the model carried -0.6 to -9.5 mV.
2. The offset had the wrong sense. With every switch ideal, no Cp and no drive, the level was -2.77 mV at tt and
   -5.98 mV at ff_cbcs_3v3_27c, against +0.20 and +2.91 mV in the model. In unity gain M1's drain sits higher
   than in auto-zero, so M1 draws more current and its gate, and with it sense, settles lower. With the sense
   reversed the model's difference between the two corners, -2.71 mV, matches the bench's -3.21 mV, but about
   2.6 mV of the bench's offset remains unexplained (signoff/pending, unbuilt:case:level_offset).
3. A later release raises the level by less than I0/Cf. Held runs at the seven trim twins gave 0.971 to 0.976
   of I0/Cf per second of delay at 150 fF, 0.980 to 0.982 at 300 fF and 0.981 to 0.986 at 600 fF. At tt the
   deck had taken the trim point's level as the first run's less the code's step, +0.07 mV, where the held run
   reads -1.56 mV. The deck now holds the code for a second run at every corner, the trim point included. The
   model's release slope takes the sense error's phase from the network in the reset state at fres and the share
   of a charge on sense that the finite loop gain keeps there, which gives 0.979, 0.983 and 0.985 at tt.
4. The gm and switch_r terms are taken from the same network: the sense error at the current's peak is 7 % larger
   than I0/(gm1 s), because out's load also sinks part of the current.

The reset switch's three terms together read 12 % above the bench and the auto-zero switch's 17 % above it, inside
30 %, and are left as they were. With these changes the sizer re-sized the amplifier (Integrator, Sizes). The term
figures of the present design are in Integrator, Output level.

Earlier attempts
----------------

The level budget took three attempts. Attempt 1, scheme 1, sets one release delay for every die and takes a
constant ibias of +/-10 %. It fails on paper. The sizer still prints its budget, the sum given in Integrator,
Output level with every drift taken from tt at nominal ibias instead of from the trim twin. The run of ``make size`` on
this revision (build/sizing/integrator.report) gives:

=======  ===========  ================  =====  ============
setting  budget (mV)  worst corner      ibias  gm term (mV)
=======  ===========  ================  =====  ============
150      52.9         ff_cbcs_2v97_85c  x 0.9  34.0
300      29.0         ff_cbcs_2v97_85c  x 0.9  16.7
600      17.0         ff_cbcs_2v97_85c  x 0.9  8.1
=======  ===========  ================  =====  ============

Attempt 2 trimmed the delay per die with a PTAT ibias (scheme 2), took the injected charge as half the reset
switch's intrinsic channel charge and left out the offset and the auto-zero charge. It gave 12.7 mV at 150 fF for
an earlier sizing, inside the 13 mV that the sizer's 2 mV margin leaves. The transient of I-2 showed 60 % of the
whole gate charge, overlaps included, left on sense by a 1 ns edge, about 1.8 times that estimate, and I-3 showed
the offset term. Attempt 3 is the present model, with that share of the gate charge, the overlap after the
channel is off, the offset and the auto-zero charge (Integrator, Output level).

Holding sense at vref through a switch until release removes the gm term but brings its own. An NMOS hold switch
of one width did not meet 15 mV at both ss_cwcs_2v97_85c and ff_cbcs_3v63_0c in a behavioural probe, because the
Ron term and the injected charge have opposite signs and do not track. The present circuit therefore releases from
unity gain with the hold switch already open. A first hand-sized design had a 10 um hold switch, whose delay drift
the model put at about 33 mV at 150 fF, and the search now sizes that switch for the drift.

The ibias port was first on the stacked PMOS diode, where 10 fF of wire to vss took psrr_150 under 26 dB (I-1).
An uncascoded NMOS sink then took psrr_150 to 16.4 dB at tt through its output conductance, and the present
circuit cascodes the sink (Integrator, Circuit).

Two probes of earlier sizings bear on the limits of the present one (Integrator, Limits of this revision). A probe
of one held zt_150 within 2 % from 0.95 to 2.1 V, and a probe of another held the sense deviation within
1.2 % over +/-0.85 V at 2.97 V, so the swing estimate is pessimistic. With the motional arm on sense as well as
Cp, zt_150 at ss_cwcs_2v97_85c read 0.797 instead of 0.824 for an earlier sizing of the same topology.
