Operating point
===============

The levels below are those of the present circuit with the ring core as its
schematic, whose inner nodes and devices the bench probes (the extracted
core keeps only its ports). They come from ``make operating-point``, which
runs the operating_point bench once at each corner with ``signoff sim
signoff/robustringclock.toml operating_point --corner CORNER --samples 0
--schematic`` at nominal controls (vtune 0.65 V, vb 1.00 V, vref 0.30 V,
ibias 1.0 uA). Every level is averaged over ten whole cycles of the settled
ring, from 3.5 us after the supply ramp. The common source and tail figures
are those of delay cell 1, and the tail's Vsd is taken at the common source's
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
     - 0.728
   * - vrep (V)
     - 0.299
     - 0.301
     - 0.296
   * - pair common source (V)
     - 0.456
     - 0.519
     - 0.376
   * - ring tail Vsd, least (V)
     - 0.719
     - 0.533
     - 0.920
   * - OTA output (V)
     - 0.485
     - 0.361
     - 0.561
   * - OTA tail Vsd (V)
     - 0.353
     - 0.196
     - 0.526
   * - output stage PMOS Vsd, vdd less nbias (V)
     - 0.552
     - 0.411
     - 0.592
   * - ring output high, low (V)
     - 0.217, 0.026
     - 0.182, 0.018
     - 0.236, 0.036
   * - cell tail current (uA)
     - 1.51
     - 1.27
     - 1.86
   * - frequency, schematic core (MHz)
     - 7.76
     - 9.24
     - 6.82

The loads need far less gate voltage than the plan estimated (0.73 V against
1.10 V at fast_hot). The ring's outputs peak at 0.18 to 0.24 V rather than
at the replica's 0.30 V, because each stage switches again before its output
has settled. The frequencies are those of the schematic core, whose devices
carry the gate charge of pre-layout models; the extracted core runs at
8.17 MHz at typical (clock bench of the sign-off run), as explained in
doc/notes/extracted_core_tunes_high.rst.

The first circuit's bench also measured k of f = k / (2 pi R C) from the
slope of the period against 20 fF added to every ring node through its wire
load capacitors: 1.25 at typical, 1.48 at slow_cold and 1.13 at fast_hot.
Those capacitors are gone from the drawn core, so the bench no longer
measures k.

The replica amplifier's output stays at least 0.1 V from either end of its
range, and nbias at least 0.1 V below the highest level that the output
stage reaches, at both ends of temperature and supply at every corner (own
row amplifier_headroom, loop bench). Railing there is what stopped the
first loops at fast_hot and at the crossings.
