Band-pass
=========

The band-pass is not built yet. It is a gm-C biquad between integrator and comparator, centred on fres with a Q near
5, whose bias tracks process through a constant-gm circuit on a kit resistor. This page holds the rules that the
design review record adds to the plan.

Trim
----

The RC product spans about -19 % to +21 % over the CAP and RES corners at 27 C, so f0 is trimmed over -17 % to
+23 %. A die stores one code and keeps it as it warms up or its supply falls. The bench therefore searches the code
for the corner's process, CAP and RES at 3.3 V and 27 C, and holds that code while f0 and Q are measured at the
corner's own supply and temperature. Two corners that share process, CAP and RES but differ in supply and
temperature, such as ff_cbcs_3v63_0c and ff_cbcs_2v97_85c, must pass with the same code.

Only tt among the locked corners runs at 3.3 V and 27 C, so the search runs in the same deck as the measurement,
with the deck's own 3.3 V source and temperature for the search, and the code is printed as a figure. No run then
depends on another. ``make crossings`` has no band-pass bench yet. It hands every crossing of its benches to one
pool of parallel jobs in no set order and sorts the results afterwards.

The resistor of the constant-gm bias is rppd, whose value moves about 1 % between 27 and 85 C. With rhigh
(-12.6 %) or rsil (+18.1 %) a code held from 27 C moves f0 by about 15 % at 85 C, past the 10 % limit. The trim step
is chosen so that half a step plus the drift over temperature and supply stays inside 10 %.
