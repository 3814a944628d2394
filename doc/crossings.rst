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
integrator     noise   0.9, 1, 1.1  405
=============  ======  ===========  ====

The run took 4.9 min on 6 jobs, for 1755 ngspice runs with 29.2 min of simulation in all.

Rows
----

A row fails at a crossing when its figure is outside the limit or when the run gave no figure. The worst value is the one nearest to a limit or furthest past it.

=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
Row            Limit         Worst     Unit   Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Failing
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======
zt_150         0.8 to 1.2    0.85022   ratio  ss       wcs  2.97     85        0.9    405   0
zt_300         0.8 to 1.2    0.88257   ratio  ff       wcs  2.97     85        0.9    405   0
zt_600         0.8 to 1.2    0.896219  ratio  ff       wcs  3.63     85        0.9    405   0
psrr_150       at least 26   29.8439   dB     ss       bcs  2.97     0         0.9    405   0
psrr_300       at least 26   35.4548   dB     ss       bcs  2.97     0         0.9    405   0
psrr_600       at least 26   41.3053   dB     ss       bcs  2.97     0         0.9    405   0
noise_300      at most 2     1.07358   mV     sf       bcs  2.97     85        0.9    405   0
idd            at most 100   78.1316   uA     fs       typ  3.63     85        1.1    405   0
ratio_600_150  3.92 to 4.08  4         ratio  tt       typ  2.97     0         1      135   0
=============  ============  ========  =====  =======  ===  =======  ========  =====  ====  =======

Stretch rows
------------

The stretch rows are shown apart and fail no crossing.

=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
Row                Limit        Worst    Unit  Process  CAP  VDD (V)  Temp (C)  ibias  Runs  Missed
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======
noise_300_stretch  at most 1    1.07358  mV    sf       bcs  2.97     85        0.9    405   45
psrr_150_stretch   at least 40  29.8439  dB    ss       bcs  2.97     0         0.9    405   405
psrr_300_stretch   at least 40  35.4548  dB    ss       bcs  2.97     0         0.9    405   405
psrr_600_stretch   at least 40  41.3053  dB    ss       bcs  2.97     0         0.9    405   0
=================  ===========  =======  ====  =======  ===  =======  ========  =====  ====  ======

Failing crossings
-----------------

None of the 1755 runs fails a row.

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
resolution_stretch  bench counting is not among the crossings
==================  =========================================
