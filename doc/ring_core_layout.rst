Ring core layout
================

The ring core (ring_core) is drawn flat by layout/ring_core.tcl, a Magic
script that places devices from the IHP SG13G2 generators
(``sg13g2::sg13_lv_pmos``, ``sg13g2::sg13_lv_nmos`` and
``sg13g2::cap_cmim``) and routes them with rectangles and vias. ``make
layout`` writes build/gds/ring_core.gds, and ``make layout-png`` draws
doc/ring_core_layout.png from it with layout/plot_layout.py.

.. image:: ring_core_layout.png

The picture leaves out Via4 and everything above it, because the two
decoupling capacitors cover most of the ring.

Placement
---------

Coordinates are in um in the script's frame, where the core spans x from
-7.1 to 72.2 and y from 0.3 to 35.1.

.. list-table::
   :header-rows: 1

   * - Group
     - Where it sits
   * - Substrate tie (vss)
     - One p+ strip along the bottom edge (y 0.3 to 1.3), with via stacks up
       to the decoupling capacitors' bottom plates.
   * - Loads (32 ring units, 3 replica)
     - Three rows (y 2.5, 4.3 and 6.1) of identical 0.15/3 um NMOS at a
       4 um pitch, with a dummy at both ends of every row and the replica's
       three units in series in the middle row. Each ring load is two
       strings of two units, and its four units sit together in one row.
       Every row has its own nbias line on Metal2 and its own vss line on
       Metal3.
   * - Tail tracks
     - Five Metal3 tracks (cs1 to cs4 and the replica's) under the pairs,
       continued on Metal4 across the unit array.
   * - Pairs
     - Four n-wells at y 11.8 to 15.3, in the order cell 1, cell 2,
       replica, cell 4, cell 3. Each holds seven 1/0.5 um fingers in the
       pattern A B B D A A B, whose centroids coincide at the dummy D, and
       an n+ tie on its common source. The replica's single finger has its
       own well between cells 2 and 4.
   * - Gate tracks
     - Metal3 tracks at a 1 um pitch above the pairs, each carrying one ring
       node from the previous cell's column to the next cell's gates.
   * - Varactors
     - One n-well on vb (y 22.0 to 35.1). The 78 um devices of cells 1 and
       3, each two 39 um fingers with joined gates, lie one to a row in four
       rows at a 1.8 um pitch (r1n, r1p, r3p and r3n from the bottom). Above
       them the well widens over the unit array, 1.8 um clear of its well,
       and the 32 um devices of cells 2 and 4 sit side by side in two rows
       (r2p with outn, then r2n with outp). The two varactors of each cell
       sit in adjacent rows. Each gate lands at the end nearest its node's
       column, and sources and drains are joined at the other end and taken
       to the vtune spines at x -2.6 and 53.9.
   * - Ring nodes
     - One Metal4 column per node, rising from one drain of its load at
       x 3.8 (r1n), 11.8 (r1p), 13.8 (r2n), 19.8 (r2p), 27.8 (outn),
       33.8 (outp), 35.8 (r3n) and 43.8 (r3p). The p and n nodes of each
       cell run side by side, 6 to 8 um apart.
   * - Unit array
     - Two columns of eighteen 0.5/4 um PMOS at x 58.7 and 64.1, one n-well
       on vdds with n+ ties at both ends. The first and last row are
       dummies. The 32 units are placed in point-symmetric pairs, so that
       the centroid of every tail and of both diodes is the array's centre.
       Eight vertical Metal3 buses run over each column.
   * - Supply switch
     - Its own n-well on vdd at x 70.6, right of the array.
   * - Decoupling
     - Two 26 x 26 um MIMs over the ring, vb on the left and vtune on the
       right, bottom plates on vss, 0.6 um apart.
   * - Start-up capacitor
     - The 2 x 2 um MIM on r1p, left of the vb capacitor.

Every port is labelled in the top cell on the metal listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
   * - vdd, ena_n, pbias, pbias_t, vrep
     - Metal3
   * - vss, vtune, vb, outp, outn
     - Metal4
   * - nbias
     - Metal2

Results
-------

The figures below come from the extracted core (capacitance only), with
every other block simulated from its schematic, in one run of ``signoff run
signoff/ring_core.toml``, made before the diodes' nodes were split from
the tails' lines. That run also passed drc (no violation in the kit's
KLayout deck), lvs (88 devices and 11 ports match) and the planted layout
fault, and ``make rules`` found no violation on the same GDS. With the two
diode buses added left of each column and the lines brought out as
pbias_line and pbias_t_line, the last CI run gives an area of 2825.8 um2
and 432.7 fF of wiring over all nets, and passes drc, lvs (81 devices and 13
pins match in netgen's count) and the layout fault; the placement table
above and the per-node table below were not redrawn for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ring_core.area_um2
     - 2763.1
   * - ring_core.wiring_fF (all nets)
     - 407.4

The wiring on each ring node is summed from the capacitors of that run's
extracted netlist.

.. list-table::
   :header-rows: 1

   * - Node
     - Total (fF)
     - To vss (fF)
     - To the other node of its cell (fF)
   * - r1n
     - 18.4
     - 7.6
     - 1.4
   * - r1p
     - 20.0
     - 8.1
     - 1.4
   * - r2n
     - 22.6
     - 7.9
     - 2.8
   * - r2p
     - 20.9
     - 7.6
     - 2.8
   * - r3n
     - 19.5
     - 6.7
     - 1.6
   * - r3p
     - 17.9
     - 6.3
     - 1.6
   * - outn
     - 20.6
     - 7.2
     - 2.5
   * - outp
     - 21.9
     - 8.0
     - 2.5

.. list-table::
   :header-rows: 1

   * - Corner
     - tune_low (MHz, at most 7.0)
     - tune_high (MHz, at least 9.0)
   * - typical
     - 5.175
     - 10.053
   * - slow_cold
     - 5.317
     - 10.383
   * - fast_hot
     - 5.507
     - 10.535

The sweep bench runs with more operating-point iterations in this
configuration (``itl1=1000 itl6=200``), because at slow_cold the extracted
core's transient operating point failed at three of the eight vtune points
with the defaults.
