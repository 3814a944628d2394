Band-pass
=========

The band-pass is not built yet. It is a gm-C biquad between integrator and comparator, centred on fres with a Q near
5, whose bias tracks process through a constant-gm circuit on a kit resistor. This page holds the rules that the
design review record adds to the plan.

Trim
----

The RC product spans about -19 % to +21 % over the corners, so f0 is trimmed over -17 % to +23 %. A die stores one
code and keeps it as it warms up or its supply falls. The bench therefore searches the code once for each
combination of process, CAP and RES corner, at 3.3 V and 27 C, and holds that code while f0 and Q are measured at the
corner's own supply and temperature. Two corners that share process, CAP and RES but differ in supply and
temperature, such as ff_cbcs_3v63_0c and ff_cbcs_2v97_85c, must pass with the same code.
