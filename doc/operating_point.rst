Operating point
===============

The levels below are those of the first circuit, before its loads became
four-unit strings, its varactors were sized on the extracted core and its
enable logic was added. The operating_point bench no longer runs on the
drawn core, whose inner nodes and wire loads it probes, so they have not been
measured again (listed in signoff/pending). They replaced the plan's headroom
estimates and come from the operating_point bench on the schematic (``signoff sim
signoff/robustringclock.toml operating_point --corner CORNER --samples 0``),
run once at each corner at nominal controls (vtune 0.65 V, vb 1.00 V, vref
0.30 V, ibias 1.0 uA). Every level is averaged over ten whole cycles of the
settled ring, from 2 us after enable. The common source and tail figures are
those of delay cell 1, and the tail's Vsd is taken at the common source's
highest point in the cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical (tt, 1.20 V, 27 C)
     - slow_cold (ss, 1.08 V, -40 C)
     - fast_hot (ff, 1.32 V, 105 C)
   * - pbias (V)
     - 0.662
     - 0.481
     - 0.866
   * - pbias_t (V)
     - 0.662
     - 0.512
     - 0.816
   * - nbias (V)
     - 0.648
     - 0.669
     - 0.725
   * - vrep (V)
     - 0.300
     - 0.301
     - 0.298
   * - pair common source (V)
     - 0.459
     - 0.521
     - 0.378
   * - ring tail Vsd, least (V)
     - 0.714
     - 0.535
     - 0.916
   * - OTA output (V)
     - 0.486
     - 0.361
     - 0.564
   * - OTA tail Vsd (V)
     - 0.352
     - 0.196
     - 0.524
   * - output stage PMOS Vsd, vdd less nbias (V)
     - 0.552
     - 0.411
     - 0.595
   * - ring output high, low (V)
     - 0.209, 0.027
     - 0.184, 0.021
     - 0.229, 0.037
   * - cell tail current (uA)
     - 1.51
     - 1.27
     - 1.86
   * - frequency (MHz)
     - 8.48
     - 9.33
     - 8.40
   * - k
     - 1.25
     - 1.48
     - 1.13
   * - effective node capacitance (fF)
     - 118
     - 107
     - 132

The loads need far less gate voltage than the plan estimated (0.73 V against
1.10 V at fast_hot), and they are 3 um long rather than 4 um. The ring's
outputs peak at 0.18 to 0.23 V rather than at the replica's 0.30 V, because
each stage switches again before its output has settled.

k is measured from the slope of the period against added node capacitance.
The bench repeats the run with 20 fF more on every ring node, so that
1/f = 2 pi R (C + dC) / k gives k = 2 pi R dC / (1/f2 - 1/f1), with R the
replica's large-signal resistance (0.3 V over the cell's tail current). The
effective node capacitance is then k / (2 pi R f). k lies inside the plan's
range of 1.1 to 1.3 at typical and fast_hot and above it at slow_cold (1.48),
where the pairs' gm R is highest.

At 1.08 V the output stage keeps at least 0.15 V across its PMOS at every
corner (own row stage_headroom, loop bench), which is the case that railed
the first loop at fast_hot.
