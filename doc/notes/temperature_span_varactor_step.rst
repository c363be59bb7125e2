Temperature span at the steep part of the tuning curve
======================================================

The first circuit spanned 5.5 % from -40 to 105 C at vtune 0.65 V (typical,
schematic). The varactors were then resized on the extracted core to hold
the tuning rows with the drawn wiring, and their C-V step moved onto the
nominal vtune. The extracted core at typical now gives 10.05, 10.01, 9.94,
9.18, 7.09, 5.76, 5.32 and 5.18 MHz at vtune 0.3 to 1.0 V (sweep bench),
about -21 MHz/V between 0.6 and 0.7 V. The varactor threshold moves by about
-0.6 mV/K, which a small-signal C-V run of single varactors shows for both
geometries in use, so the step shifts by about 90 mV over the temperature
range and the frequency at 0.65 V follows it.

The temperature bench (typical, extracted core) gives the figures below.

.. list-table::
   :header-rows: 1

   * - vtune
     - -40 C
     - 27 C
     - 105 C
     - span
   * - 0.3 V
     - 10.755 MHz
     - 10.053 MHz
     - 9.903 MHz
     - 8.5 %
   * - 0.65 V
     - 9.105 MHz
     - 8.173 MHz
     - 7.562 MHz
     - 18.9 %
   * - 1.0 V
     - 5.436 MHz
     - 5.179 MHz
     - 5.236 MHz
     - 5.0 %

The cold point is the fastest at every vtune, so a steeper rise of the PTAT
share with temperature was tried first. The resistor of bias_ptat (rppd,
+170 ppm/K) was replaced in part by rhigh (-2300 ppm/K), with the total
length chosen from the sheet resistances. Three runs of the temperature
bench at typical, with the extracted core, gave the spans below.

.. list-table::
   :header-rows: 1

   * - Share of rhigh
     - 0.3 V
     - 0.65 V
     - 1.0 V
     - 27 C at 0.65 V
   * - 40 %
     - 5.4 %
     - 13.3 %
     - 5.0 %
     - 7.86 MHz
   * - 65 %
     - 4.9 %
     - 10.4 %
     - 7.2 %
     - 7.69 MHz
   * - 100 %
     - 7.0 %
     - 8.4 %
     - 10.1 %
     - 7.48 MHz

The 105 C figures hardly moved (7.562 to 7.573 MHz at 0.65 V), so the gain
came from slowing the cold and room-temperature points, which also lowers
tune_high at slow_cold (10.39 MHz, at least 9.0) by about a tenth before the
resistor's wcs corner. None of the three was kept. The span is set by the
slope of the tuning curve at the nominal vtune, and the cure is a tuning
curve spread over the whole vtune range, with the four cells' varactors on
staggered thresholds, drawn and extracted again. The row stays in
signoff/pending until then.
