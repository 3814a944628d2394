.. written by python -m fanlight.crossings (make crossings); generated, do not edit

Crossings
=========

The benches below were run at every crossing of process (tt, ss, ff, sf, fs), CAP corner (typ, bcs, wcs), supply (2.97, 3.3 and 3.63 V) and temperature (0, 27 and 85 C), 135 crossings in all. The benches of integrator were also run with ibias scaled by 0.9 and 1.1. The benches of feedback_bank take no bias and were run once at each crossing, shown with ibias 1. Every deck has the header and the inlined includes that signoff gives it, and the cells are the schematic netlists, as with signoff sim --schematic. The figures of every run are in build/crossings/values.csv.

The ringdown deck searches its release trim at 3.3 V and 27 C at the crossing's process, CAP corner and ibias scale and holds it at the crossing's supply and temperature. The ringdown transients are long, so the bench ran its settings (150, 300 and 600 fF) at the 8 locked corners and 150 fF alone at the other crossings. Such a reduced deck differs from the full one only in its settings line and title.

=============  ========  =============  =======================  ===========  ====  ================
Block          Bench     Settings       Crossings                ibias        Runs  Simulation (min)
=============  ========  =============  =======================  ===========  ====  ================
feedback_bank  bank      all            all 135                  1            135   0.5
integrator     zt        all            all 135                  0.9, 1, 1.1  405   5.4
integrator     psrr      all            all 135                  0.9, 1, 1.1  405   5.4
integrator     supply    all            all 135                  0.9, 1, 1.1  405   10.9
integrator     noise     all            all 135                  0.9, 1, 1.1  405   3.3
integrator     ringdown  150            the other 127            0.9, 1, 1.1  381   90.2
integrator     ringdown  150, 300, 600  the 8 locked corners     0.9, 1, 1.1  24    15.5
integrator     ringdown  300, 600       2 drift points, sampled  1            60    24.0
=============  ========  =============  =======================  ===========  ====  ================

The run took 38.9 min on 4 jobs, for 2220 ngspice runs with 155.1 min of simulation in all.

Rows
----

A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The worst value is the one nearest to a limit or furthest past it. A run that leaves a setting out by design counts only for the rows of the settings that it ran.

=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
Row            Limit         Worst     Unit   Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Failing
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
zt_150         0.8 to 1.2    0.839622  ratio  ss       wcs  2.97     85        0.9    405   0
zt_300         0.8 to 1.2    0.877418  ratio  ff       wcs  2.97     85        0.9    405   0
zt_600         0.8 to 1.2    0.893821  ratio  ff       wcs  3.63     85        0.9    405   0
psrr_150       at least 26   30.4814   dB     ss       bcs  2.97     0         0.9    405   0
psrr_300       at least 26   36.0125   dB     ss       bcs  2.97     0         0.9    405   0
psrr_600       at least 26   41.7858   dB     ss       bcs  2.97     85        0.9    405   0
level_150      -15 to 15     -6.64488  mV     ff       typ  2.97     85        0.9    405   0
level_300      -15 to 15     -4.18059  mV     ff       bcs  2.97     85        0.9    24    0
level_600      -15 to 15     -3.51616  mV     ff       bcs  2.97     85        0.9    24    0
noise_300      at most 2     1.15764   mV     sf       bcs  3.3      85        0.9    405   0
idd            at most 100   60.8789   uA     fs       typ  3.63     85        1.1    405   0
ratio_600_150  3.92 to 4.08  4         ratio  tt       typ  2.97     0         1      135   0
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======

Stretch rows
------------

The stretch rows are shown apart and fail no crossing.

=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
Row                Limit        Worst    Unit  Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Missed
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
noise_300_stretch  at most 1    1.15764  mV    sf       bcs  3.3      85        0.9    405   135
psrr_150_stretch   at least 40  30.4814  dB    ss       bcs  2.97     0         0.9    405   405
psrr_300_stretch   at least 40  36.0125  dB    ss       bcs  2.97     0         0.9    405   405
psrr_600_stretch   at least 40  41.7858  dB    ss       bcs  2.97     85        0.9    405   0
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======

Failing crossings
-----------------

None of the 2160 runs at the crossings fails a row.

Monte Carlo
-----------

The ringdown deck also ran 30 Monte Carlo samples at each drift point (2.97 V with 85 C and 3.63 V with 0 C) at tt, the typical CAP corner and nominal ibias, with the 300 and 600 fF settings. The 150 fF setting at these points is left to the configuration's own rows. Each sample is a deck of its own whose header takes the kit's mismatch sections and the sample's seed, 1 to 30, as signoff writes them for a row with samples. Every sample searches its own trim code at 3.3 V and 27 C.

A point passes when the mean less and plus 3 sigma both lie within the row's limit, where sigma is the sample standard deviation. It fails when a sample gave no figure or when every sample gave the same.

============  ============  ============  ========  ======  ======  ==============  ==============  ====  =========  ======
Row           Point         Setting (fF)  Samples   Mean    Sigma   Mean - 3 sigma  Mean + 3 sigma  Unit  Limit      Result
============  ============  ============  ========  ======  ======  ==============  ==============  ====  =========  ======
level_mc_300  2.97 V, 85 C  300           30 of 30  -3.071  0.4039  -4.283          -1.86           mV    -15 to 15  pass
level_mc_300  3.63 V, 0 C   300           30 of 30  0.2805  0.4381  -1.034          1.595           mV    -15 to 15  pass
level_mc_600  2.97 V, 85 C  600           30 of 30  -2.674  0.2199  -3.334          -2.014          mV    -15 to 15  pass
level_mc_600  3.63 V, 0 C   600           30 of 30  0.8145  0.2337  0.1134          1.515           mV    -15 to 15  pass
============  ============  ============  ========  ======  ======  ==============  ==============  ====  =========  ======

Rows left out
-------------

==================  ================================================================
Row                 Reason
==================  ================================================================
level_mc_150        a Monte Carlo row of 30 samples that the crossings do not sample
resolution_stretch  bench counting is not among the crossings
==================  ================================================================
