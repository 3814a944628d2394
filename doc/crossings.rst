.. written by python -m fanlight.crossings (make crossings); generated, do not edit

Crossings
=========

The benches below were run at every crossing of process (tt, ss, ff, sf, fs), CAP corner (typ, bcs, wcs), supply (2.97, 3.3 and 3.63 V) and temperature (0, 27 and 85 C), 135 crossings in all. The benches of integrator were also run with ibias scaled by 0.9 and 1.1. The benches of feedback_bank take no bias and were run once at each crossing, shown with ibias 1. Every deck has the header and the inlined includes that signoff gives it, and the cells are the schematic netlists, as with signoff sim --schematic. The figures of every run are in build/crossings/values.csv.

The ringdown deck searches its release trim at 3.3 V and 27 C at the crossing's process, CAP corner and ibias scale and holds it at the crossing's supply and temperature. The ringdown transients are long, so the bench ran its settings (150, 300 and 600 fF) at the 8 locked corners and 150 fF alone at the other crossings. Such a reduced deck differs from the full one only in its settings line and title.

=============  ========  =============  ====================  ===========  ====  ================
Block          Bench     Settings       Crossings             ibias        Runs  Simulation (min)
=============  ========  =============  ====================  ===========  ====  ================
feedback_bank  bank      all            all 135               1            135   0.5
integrator     zt        all            all 135               0.9, 1, 1.1  405   7.2
integrator     psrr      all            all 135               0.9, 1, 1.1  405   8.4
integrator     supply    all            all 135               0.9, 1, 1.1  405   17.7
integrator     noise     all            all 135               0.9, 1, 1.1  405   4.7
integrator     ringdown  150            the other 127         0.9, 1, 1.1  381   114.9
integrator     ringdown  150, 300, 600  the 8 locked corners  0.9, 1, 1.1  24    19.3
=============  ========  =============  ====================  ===========  ====  ================

The run took 43.4 min on 4 jobs, for 2160 ngspice runs with 172.8 min of simulation in all.

Rows
----

A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The worst value is the one nearest to a limit or furthest past it. A run that leaves a setting out by design counts only for the rows of the settings that it ran.

=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
Row            Limit         Worst     Unit   Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Failing
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
zt_150         0.8 to 1.2    0.839983  ratio  ss       wcs  2.97     85        0.9    405   0
zt_300         0.8 to 1.2    0.877818  ratio  ff       wcs  2.97     85        0.9    405   0
zt_600         0.8 to 1.2    0.893803  ratio  ff       wcs  3.63     85        0.9    405   0
psrr_150       at least 26   29.9805   dB     ss       bcs  2.97     85        0.9    405   0
psrr_300       at least 26   35.5107   dB     ss       bcs  2.97     85        0.9    405   0
psrr_600       at least 26   41.3233   dB     ss       bcs  2.97     85        0.9    405   0
level_150      -15 to 15     -6.7956   mV     ff       bcs  2.97     85        0.9    405   0
level_300      -15 to 15     -4.1797   mV     ff       bcs  2.97     85        0.9    24    0
level_600      -15 to 15     -2.81589  mV     ff       bcs  2.97     85        1.1    24    0
noise_300      at most 2     1.17641   mV     sf       bcs  2.97     85        0.9    405   0
idd            at most 100   61.5576   uA     fs       typ  3.63     85        1.1    405   0
ratio_600_150  3.92 to 4.08  4         ratio  tt       typ  2.97     0         1      135   0
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======

Stretch rows
------------

The stretch rows are shown apart and fail no crossing.

=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
Row                Limit        Worst    Unit  Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Missed
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
noise_300_stretch  at most 1    1.17641  mV    sf       bcs  2.97     85        0.9    405   156
psrr_150_stretch   at least 40  29.9805  dB    ss       bcs  2.97     85        0.9    405   405
psrr_300_stretch   at least 40  35.5107  dB    ss       bcs  2.97     85        0.9    405   405
psrr_600_stretch   at least 40  41.3233  dB    ss       bcs  2.97     85        0.9    405   0
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======

Failing crossings
-----------------

None of the 2160 runs fails a row.

Rows left out
-------------

==================  ========================================================
Row                 Reason
==================  ========================================================
level_mc_150        a Monte Carlo row of 30 samples, not judged per crossing
level_mc_300        a Monte Carlo row of 30 samples, not judged per crossing
level_mc_600        a Monte Carlo row of 30 samples, not judged per crossing
resolution_stretch  bench counting is not among the crossings
==================  ========================================================
