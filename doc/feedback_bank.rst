Feedback bank
=============

The feedback bank holds the three feedback capacitors of the integrator, 150, 300 and 600 fF, as groups of one
unit cap_cmim each. The top plates of all units form one net, ``top``, which the integrator joins to its sense net.
Each group's bottom plates come out on a pin of their own, so the bank switches of the integrator can connect a
selected group to the output and an unselected one to vref. Unselected capacitors then load the sense net, as in
the ring-down interface thesis (section 3.1.3). The top plate carries the smaller parasitic and is therefore on the
sense side.

Ports
-----

============  ==========  ==================================================================
port          metal       function
============  ==========  ==================================================================
top           TopMetal1   top plates of every unit, to the sense net
b150          Metal3      bottom plates of the 150 fF group
b300          Metal3      bottom plates of the 300 fF group
b600          Metal3      bottom plates of the 600 fF group
vss           Metal1      guard ring, dummy units and the shield
============  ==========  ==================================================================

The labels of top, b150, b300 and b600 are placed in the top cell along the bottom edge of the block, inside the
guard ring. The vss label is placed on the guard ring's Metal1, at the middle of its bottom side.

Unit and groups
---------------

The unit is a square cap_cmim whose side is the smallest that gives a quarter of the smallest setting with the kit's
typical area and perimeter capacitance (1.5 fF/um2 and 40 aF/um). For the default settings the unit is 37.5 fF and
its side 4.95 um (37.55 fF). A unit of at least 37.5 fF keeps the 150 fF group at four units, so a unit missing from
the 600 fF group moves the ratio to 3.75, outside its 2 % limit. The bank plan refuses a setting that is not a
whole number of fF or of units, a unit under 37.5 fF and a group whose count is not a multiple of four, with an
error that names the settings file and cf_ff.

The Metal5 bottom plate encloses the MIM by 0.6 um. The top plate is TopMetal1 over a 4 x 4 array of Vmim, with the
via spacing and enclosures of the kit's cmim cell.

Placement
---------

The groups are placed in a square inner array with a full ring of dummy units around it. Positions are taken in
sets of four or eight that map onto each other under mirroring in x and y and exchange of x and y, so every group's
centroid is on the array's centre. Sets are given to the groups from the smallest upward, nearest the centre first,
and the sets left over are inner dummies. The placement is part of the bank plan, which checks counts, centroids
and the ring and refuses settings that fail them with an error naming the settings file. The layout prints the
map into build/gds/feedback_bank.map. For the default settings (row 0 at the bottom, ``a`` b150, ``b`` b300, ``c`` b600,
``.`` dummy)::

      7  . . . . . . . .
      6  . . c c c c . .
      5  . c . b b . c .
      4  . c b a a b c .
      3  . c b a a b c .
      2  . c . b b . c .
      1  . . c c c c . .
      0  . . . . . . . .

Routing
-------

Every active unit gets the same top-plate stub, a 2 um TopMetal1 strap from its plate to a TopMetal1 channel above
its row, and the same bottom-plate stub, 3 x 2 Via4 from its plate to a Metal4 bus of its group under the row. The
channels are 1.8 um from the plates on both sides, so no top-plate wire runs over a bottom plate of another unit.
The channels join a TopMetal1 spine at the right of the array, which carries the ``top`` pin. The Metal4 buses of each
group join a Metal3 spine at the left. A dummy's bottom plate goes to the vss bus of its row, and its top plate
reaches the shield through one TopVia2.

The shield is a set of 4.9 um TopMetal2 stripes over every column and over the top spine, spaced 2.05 um and joined
by bars at both ends. The stripes stay at 4.9 um so that the wide-metal spacing rule of TopMetal2 does not apply. The
shield reaches the vss spine through a via stack below the array, and the vss spine reaches the guard ring through
Via2 and Via1. The guard ring is a closed p+ ring, 1 um wide, with contacts along its length and Metal1 on top.

Results
-------

The figures below are from ``signoff run signoff/frontend.toml`` on the layout of this revision (2026-12-21), read
from build/signoff/frontend/spec/values.csv and the bench logs. The capacitances are the bank bench's, from the AC
current at 1 MHz into the top plate with one group driven and every other terminal at AC ground.

==============================  ===========  ===========  ===========
figure                          tt           CAP bcs      CAP wcs
==============================  ===========  ===========  ===========
150 fF group, extracted (fF)    153.6        138.9        168.4
300 fF group, extracted (fF)    307.1        277.7        336.6
600 fF group, extracted (fF)    614.8        555.9        673.7
ratio_600_150                   4.0018       4.0020       4.0016
==============================  ===========  ===========  ===========

On the schematic the same bench gives 150.18 fF, which equals four units of the hand calculation from w, l and the
kit's area and perimeter capacitance. The extracted group is 2.3 % larger, mostly from the top-plate stub over its
own bottom plate and fringe. The bottom plates carry 41, 74 and 92 fF to the other nets at tt, most of it from
their buses. The block is 74.8 x 94.9 um (7096 um2).
