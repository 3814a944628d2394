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
carries this term at every corner, with the charge that the decaying current still delivers after a release at its
maximum (2 I0 / (w^2 tau Cf), about 2.9 mV at 150 fF) and the phase lag of the unity-gain node. The ringdown bench
releases a quarter period after a current zero at every corner. A release delay tuned at one corner to cancel the
term does not count as meeting the level rows, because it moves with gm and Csense. How the circuit keeps the level
within 15 mV is chosen with the integrator's design. Note that holding sense at vref through a switch until release
removes the gm term but leaves I0 Ron (about 67 mV per kOhm at 150 fF) and a second release edge, where 1 ns of skew
moves the level by about 10 mV.
