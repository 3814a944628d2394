.. written by python -m fanlight.crossings (make crossings); generated, do not edit

Crossings
=========

The shortest benches of each block were run at every crossing of process (tt, ss, ff, sf, fs), CAP corner (typ, bcs, wcs), supply (2.97, 3.3 and 3.63 V) and temperature (0, 27 and 85 C), 135 crossings in all. The benches of integrator were also run with ibias scaled by 0.9 and 1.1. The benches of feedback_bank take no bias and were run once at each crossing, shown with ibias 1. Every deck has the header and the inlined includes that signoff gives it, and the cells are the schematic netlists, as with signoff sim --schematic. The figures of every run are in build/crossings/values.csv.

=============  ======  ===========  ====
Block          Bench   ibias        Runs
=============  ======  ===========  ====
feedback_bank  bank    1            135
integrator     zt      0.9, 1, 1.1  405
integrator     psrr    0.9, 1, 1.1  405
integrator     supply  0.9, 1, 1.1  405
=============  ======  ===========  ====

The run took 5.7 min on 4 jobs, for 1350 ngspice runs with 22.7 min of simulation in all.

Rows
----

A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The worst value is the one nearest to a limit or furthest past it.

=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
Row            Limit         Worst     Unit   Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Failing
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
zt_150         0.8 to 1.2    0.841232  ratio  ff       wcs  2.97     85        0.9    405   0
zt_300         0.8 to 1.2    0.878162  ratio  ff       wcs  2.97     85        0.9    405   0
zt_600         0.8 to 1.2    0.893935  ratio  ff       wcs  3.63     85        0.9    405   0
psrr_150       at least 26   37.1637   dB     fs       bcs  2.97     85        0.9    405   0
psrr_300       at least 26   42.7057   dB     fs       bcs  2.97     85        0.9    405   0
psrr_600       at least 26   48.5248   dB     fs       bcs  2.97     85        0.9    405   0
idd            at most 100   56.5203   uA     ss       typ  3.63     85        1.1    405   0
ratio_600_150  3.92 to 4.08  4         ratio  tt       typ  2.97     0         1      135   0
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======

Stretch rows
------------

The stretch rows are shown apart and fail no crossing.

================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
Row               Limit        Worst    Unit  Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Missed
================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
psrr_150_stretch  at least 40  37.1637  dB    fs       bcs  2.97     85        0.9    405   323
psrr_300_stretch  at least 40  42.7057  dB    fs       bcs  2.97     85        0.9    405   0
psrr_600_stretch  at least 40  48.5248  dB    fs       bcs  2.97     85        0.9    405   0
================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======

Failing crossings
-----------------

None of the 1350 runs fails a row.

Rows left out
-------------

==================  =========================================
Row                 Reason
==================  =========================================
level_150           bench ringdown is not among the crossings
level_300           bench ringdown is not among the crossings
level_600           bench ringdown is not among the crossings
level_mc_150        bench ringdown is not among the crossings
level_mc_300        bench ringdown is not among the crossings
level_mc_600        bench ringdown is not among the crossings
noise_300           bench noise is not among the crossings
noise_300_stretch   bench noise is not among the crossings
resolution_stretch  bench counting is not among the crossings
==================  =========================================
