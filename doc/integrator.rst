Integrator
==========

The integrator is not built yet. It follows the plan's auto-zeroed OTA with a single NMOS gain device, with the
feedback bank of doc/feedback_bank.rst on its sense net. This page holds the rules that the design review record
adds to the plan, so that the sizer, the benches and the layout are built to them.

Output level at release
-----------------------

During Cp discharge the OTA is in unity gain and sinks the motional current, so at the current peak I0 the sense net
sits I0/gm away from balance. The capacitance on the sense net, Csense (Cp, the unselected groups and the
parasitics), holds that charge, and at release it moves onto Cf. The level then errs by about

    -I0 Csense / (gm Cf)

which is -69 mV at 1 mS and 150 fF (tests/test_release_charge.py, a behavioural OTA). The sizer's level model
carries this term at every corner, with the charge that the decaying current still delivers after release,
I0 / (w^2 tau Cf) after full ring-down with tau = 2 Lm / Rm (1.44 mV at 150 fF, of the same sign), and the phase
lag of the unity-gain node. The bench's level is the mean over whole cycles counted from release, corrected for the
decay, so model and bench take the same term. The ringdown bench
releases a quarter period after a current zero at every corner. A release delay tuned at one corner to cancel the
term does not count as meeting the level rows, because it moves with gm and Csense. How the circuit keeps the level
within 15 mV is chosen before the integrator is sized, because gm alone cannot do it: at ss_cwcs_2v97_85c and
150 fF the term needs about 4.5 mS, which takes about 190 uA in M1 at the device's highest gm/ID there.

Holding sense at vref through a switch until release removes the gm term but brings its own. The level then carries
I0 Ron Csense / Cf (about 67 mV per kOhm at 150 fF), the switch's injected charge over Cf and the spread of its
turn-off, and a second release edge, where 1 ns of skew moves the level by about 10 mV. An NMOS hold switch of one
width did not meet 15 mV at both ss_cwcs_2v97_85c and ff_cbcs_3v63_0c, because the Ron term and the injected
charge have opposite signs and do not track. Whatever scheme is chosen, its terms go into the level model, the
device that releases is named, and the scheme is shown at those two corners on a schematic bench before layout.
