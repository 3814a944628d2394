gm/ID tables
============

The sizer reads the hv devices from tables rather than from fresh simulations. Each table holds sg13_hv_nmos and
sg13_hv_pmos at one process and temperature, and is written by one ngspice run that loads the kit's cornerMOShv
library once for both devices. There are 15 tables, for tt, ss, ff, sf and fs at 0, 27 and 85 C, in
build/gmid/PROCESS_TEMP.npz.

Grid
----

Both devices are 10 um wide with one finger, as the kit's subcircuits draw them. The PMOS is biased with the same
magnitudes and opposite signs, so its table is read with positive VGS, VDS and VSB.

========  ====================================================================  ======
axis      values                                                                points
========  ====================================================================  ======
L         0.45, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2, 2.5, 3, 4, 5, 7, 10 um    15
VSB       0 to 2 V in 0.25 V steps                                              9
VDS       0 to 3.3 V in 0.1 V steps                                             34
VGS       0 to 3.3 V in 25 mV steps                                             133
========  ====================================================================  ======

That is 1,220,940 points a table. L is stepped with alter on the PSP instance inside the kit's subcircuit and VSB
by altering the bulk source, and VGS and VDS are swept in one nested DC sweep for each pair. The quantities are the
model's operating-point values: ids, gm, gds, gmb, cgg, cgs, cgd, cdb, vth, the noise densities sid (white
drain current noise, A2/Hz) and sfl (flicker noise at 1 Hz, A2/Hz), and the overlap (cgsol, cgdol) and junction
(cjs, cjd) capacitances. The PSP's cgs, cgd and cdb are intrinsic and leave the last four out, which at first cost
the sizer's supply-rejection model 19 dB against the bench. Capacitances keep the model's signs. Note that
the PSP gives the PMOS's ids and vth as magnitudes. Each sweep is written as text into a temporary folder, checked
for its shape and axes, packed into the npz and deleted, so a failed run leaves no table behind.

Lookup
------

fanlight.gmid.lookup reads several tables on one grid and answers for all of them at once, as an array over
corners. A query by gm/ID or by current density (A/um) solves for VGS on the grid's own L and VSB around the query
and blends the answers, linearly in log L between two lengths and through three VSB nodes, because interpolating
across VSB at a fixed VGS carries the body effect into the error. Currents, conductances, cgg and noise are
interpolated as logarithms. A query outside the grid, or a gm/ID or density that the curve does not reach, is an
error and never an extrapolation. A query at a fixed VGS (``Tables.at``) blends the same three VSB nodes at that VGS.
Near threshold the body effect then moves the current between the nodes, and in weak inversion between two lengths
the threshold's dependence on L does, so such queries can be a few percent off (11.7 % in sfl at one point), and the
sizer queries by gm/ID or density instead. The flicker density falls as 1/f to the power efo of the kit's PSP
parameters, 1.0 for sg13_hv_nmos and 1.152 for sg13_hv_pmos. A search by gm/ID keeps to the branch where the stored
gm is positive, because the PMOS's gm turns negative in leakage at low VGS and VSB above 0.

The vector path (``Tables.by_density_vector`` and ``Tables.by_gmid_vector``) takes arrays that broadcast together
with an array of corner indices and answers every quantity for all of them in one call. It solves on the same nodes
as the single-point path, and tests/test_lookup_vector.py holds it to that path within 1e-5 in the logarithmic
quantities. Its prepared arrays take 49 MB per corner and device. ``make bench-lookup`` prints the NMOS figure,
which tests/test_benchmarks.py holds within 5 % of what the allocator counts.

``make bench-lookup`` times the vector path against the single-point path on the NMOS at tt_27 and ss_85. No other
lookup is run here, so the figures compare the project's own two paths and nothing else. One run on 2026-12-21, on
the 8-core machine with a load of about 5 from other work, gave 10,000 queries by current density in 0.0175 s (best
of 7, 571,000 queries a second) and by gm/ID in 0.0182 s on the vector path, against 185 and 186 s on the
single-point path. The warm-up of that run, which prepares the arrays, took 0.58 s.

In tests/test_gmid.py seven points are checked against a direct ngspice operating point at tt and 27 C. Six of them,
in moderate and strong inversion off the grid in L, VSB and VDS, agree within 1 % in ids, gm, gds, gmb, cgg, sid and
sfl. The seventh, an NMOS of 2.5 um at 0.02 uA/um and VSB 1.25 V, is 1.1 to 2.2 % low in gm, gds, gmb, sid and sfl
because of the 25 mV VGS step, and stays in as a listed miss. Of three fixed-VGS points, two miss 1 % in some
quantities and are listed there as well.

Mismatch
--------

The kit's mismatch library gives single-device coefficients. The difference of a pair is sqrt(2) larger.

========  ==============  ================  =========  =========
device    A_VT (mV um)    A_beta (% um)     dW (nm)    dL (nm)
========  ==============  ================  =========  =========
nmos      7.0             0.5               3          3
pmos      4.5             0.4               3          3
========  ==============  ================  =========  =========

A 30-sample Monte Carlo of one 10/1 um device at tt with seed 1 is their second simulation (tests/test_gmid.py).
Its threshold sigma is 1.04 (nmos) and 1.06 (pmos) times the formula, inside the 0.8 to 1.25 that 30 samples allow.
Its current-factor sigma is 1.44 and 1.32 times the formula, outside that band, so the formula misses a term and
the case is listed in signoff/pending until it is explained.

Figures
-------

The benchmark is ``make bench-tables JOBS=2``, run on 2026-12-21 on an 8-core machine while other work was running,
so the times are upper figures. A table took 27 to 47 s of ngspice (26,000 to 45,000 points/s), and the set of 15
took 335 s of wall time with two jobs, 54,700 points/s over the set. One table (tt_27), timed as a whole process
over three runs after a warm-up on one pinned core, took a median of 47.6 s of wall time, of which the packing of
the text into npz is the part beyond ngspice's, with a peak of 126.5 MiB in its largest process. Each table is about
51 MB on disk, 770 MB in all.

At L = 1 um, 0.1 uA/um, VDS = 1.6 V and VSB = 0, the lookup gives:

========  =======  ==========  =========  =========
device    corner   VGS (V)     gm/ID      fT (MHz)
========  =======  ==========  =========  =========
nmos      tt 27 C  0.597       22.8       218
nmos      ss 85 C  0.585       19.3       195
pmos      tt 27 C  0.675       16.3       109
pmos      ss 85 C  0.655       13.9       97
========  =======  ==========  =========  =========

fT is gm / (2 pi cgg).
