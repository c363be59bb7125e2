Extracted core misses tune_low
==============================

With the ring core simulated from its extraction, the sweep reached only
7.196 MHz at vtune 1.0 V at slow_cold and 7.365 MHz at fast_hot, against at
most 7.0 MHz, while typical reached 6.973 MHz (``signoff run
signoff/ring_core.toml``, varactors of 54 um and 22 um). The ring ran about
15 % faster than its schematic, and the nominal frequency sat near 10 MHz,
although the extraction adds 17.6 to 20.5 fF of wiring to every ring node.

The extracted devices carry ``pre_layout=0``. With it the kit's models drop
the gate charge that ``pre_layout=1`` adds to the schematic's devices
through the gate overlap (lov) and the charge length (dlq), which is about
30 % of the gate capacitance of a 0.2 um varactor. The loss is largest where
the varactors are inverted, at the top of vtune. The layout cannot make up
for it, since more wire would break the 10 fF wiring target and a fixed
capacitor would make the range follow the MIM corner.

The varactors were enlarged in the schematic instead. Cells 1 and 3 now use
w=78u l=0.2u with two 39 um fingers, and cells 2 and 4 use w=32u l=0.5u. The
core was redrawn at these sizes, and one run of ``signoff run
signoff/ring_core.toml`` on the extracted core gave the figures below, with
every other block simulated from its schematic. The same run passed drc,
lvs and the planted layout fault.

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

The sweep bench counts ten cycles in a window that opens at 3.5 us. Run
with a 5.5 us transient, it found no eleventh edge at vtune 1.0 V at typical
and slow_cold, where the ring now runs near 5.2 MHz. The bench has since
been lengthened to 6.2 us, and the figures above come from that version.
