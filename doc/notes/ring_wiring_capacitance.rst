Ring node wiring above 10 fF
============================

The first extraction of the drawn core gave 21 to 26 fF of wiring on each
ring node against the architecture's 10 fF (``signoff run
signoff/ring_core.toml --only pex``). Up to 10 fF of it coupled the p and n
nodes of one cell, whose columns rose 0.56 um apart from mirrored loads and
whose gate tracks were 0.6 um apart over 35 um.

The two columns of a cell now rise 6 to 8 um apart, ring tracks are 0.2 um
wide on a 1 um pitch, and the drain tracks sit next to the pairs so that
their straps stay short beside the common-source straps. With single-unit
loads this gave 15.0 to 18.3 fF per node, with 1.8 to 3.0 fF between the p
and n nodes.

The loads are now four units each in three rows, joined by Metal3 inside
each row and taken to vss by a Metal3 line per row, and the nodes carry
17.6 to 20.5 fF. The largest share is to vss (6.3 to 8.1 fF), then to the
cell's own common source (2.7 to 3.5 fF). About 3.7 fF of the vss share
comes from the decoupling capacitors' bottom plates over the ring, measured
by extracting the single-unit core once without them. Moving the capacitors
beside the ring would remove it, at about 40 % more area.

With the varactors redrawn at 78 um (two fingers) and 32 um, the nodes carry
17.9 to 22.6 fF (pex in ``signoff run signoff/ring_core.toml``). The nodes
of cells 2 and 4 gained 1.8 to 2.1 fF, because their varactors moved to the
two top rows, where the well widens over the unit array. Their Metal4
columns are 5.7 to 8.7 um longer, and the gate lines of cell 2 are 4.3 um
longer. The nodes of cells 1 and 3 gained 0.3 to 0.7 fF although their gate
lines became shorter. The likely source is the joined gate contact of the
two-finger varactors, which was not measured on its own. Every node is
still above the 10 fF target.
