Supply current with vref missing
================================

With en high, ibias present and vref at 0 V, the vref detector of
enable_control holds present low, so clk, the timers and the replica loop
stay held. The common-gate pin stage of bias_input still passed the
reference into the input diodes, because its gate follows vref up by a PMOS
follower and the pin then sits near 0.14 V, where the bench's sink still
takes most of its current. With pbias at its working level, every block fed
from it kept drawing current. The startup bench printed 5.05 uA at typical
(schematic blocks with the extracted core).

A scratch transient of the same circuit with each block on its own 0 V
source (in the manner of the current_budget bench, 3 to 4 us after en,
typical) split the current as follows.

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Cause
   * - bias_ota
     - 2.66 uA
     - the four tail units and the four boost units, with dly held at vss
       until run, and the boost delay's own unit
   * - ring_core
     - 0.91 uA
     - the reference through the input diodes (0.88 uA at the pin)
   * - enable_control
     - 0.78 uA
     - the detectors' sources, the held timers' sources and the pbias
       pull-up
   * - bias_ptat
     - 0.37 uA
     - the start kick and the input unit
   * - bias_input
     - 0.36 uA
     - the follower's unit and its start current
   * - clock_buffer
     - 0.35 uA
     - its tail, partly on with the ring stopped

Switching single blocks off with present would leave the reference itself
and the detectors, together more than 1 uA. The pin current is therefore
stopped at its source.

Fix
---

bias_input has its own vref comparator, a copy of the one in
enable_control with a single leaker-sized tail (50 to 77 nA). While vref is
below its threshold, its output pulls the pin stage's gate to vss through a
1/0.5 um NMOS, so the pin falls to vss and the sink takes almost no
current. pbias and pbias_t then settle toward the supply, and every tail
fed from them stops. When vref returns, the start current lifts the gate
again as after a supply ramp, det rises and present follows. The
comparator draws its tail current in operation too, about 0.06 uA at
typical.

The comparator's output swings only up to the pair's tail node (0.20 V at
fast_hot, 0.41 V at slow_cold with vref at 0 V). A 1/0.13 um pull-down,
whose threshold is higher, left the gate at 0.29 V at fast_hot.

What remains with vref at 0 V is the start current of the pin stage, which
flows into the pull-down (about 0.2 uA at fast_hot), the comparator's tail,
the detectors' and timers' sources in enable_control, the bench sink's
current through the pin stage with 13 mV on its gate (0.06 uA at fast_hot),
and leakage and subthreshold current while pbias and pbias_t settle toward
the supply.

Attempts
--------

Scratch figures come from the block-split transient above, averaged over
5 to 6 us and over 11 to 12 us after en. Bench figures come from
``signoff sim signoff/robustringclock.toml startup --corner CORNER -j 1``
(schematic blocks with the extracted core), which averages 9.5 to 10.5 us
after en. The start-up counts of the unchanged circuit in the same bench
are 19.01 and 15.68 cycles on the supply ramp at typical and 16.73 and
11.70 cycles at fast_hot (vtune 0.3 and 0.65 V).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - comparator and a 0.3/0.5 um pull-down on the gate
     - 0.48 uA at typical, 0.38 uA at slow_cold, 1.28 and 1.18 uA at
       fast_hot (scratch); the gate stayed at 38 mV at fast_hot against the
       start current, and the pin still passed 0.09 uA
   * - pull-down 1/0.13 um
     - 5.54 uA at fast_hot (scratch)
   * - pull-down 1/0.5 um (kept)
     - 1.12 and 1.05 uA at fast_hot (scratch); 1.053 uA at fast_hot in the
       bench, ramp counts 16.95 and 11.85 cycles there
   * - start current also cut while vref is missing, by an NMOS between
       the start source and the gate, driven from the comparator through a
       stage with a leaker load
     - 0.93 and 0.85 uA at fast_hot, 0.34 and 0.30 uA at typical, 0.26
       and 0.23 uA at slow_cold (scratch); 0.303 uA in the bench at
       typical, but 22.88 cycles on the ramp at typical (vtune 0.3 V),
       because the NMOS passes little of the start current near the gate's
       level
   * - the cut by a PMOS switch at the start source's source instead
     - 23.42 cycles on the ramp at typical; on the ramp the leaker cannot
       lift the stage's output until the supply reaches about 0.8 V, so the
       start current stays off
   * - with a 4 by 4 um MIM from that output to the switched supply, and the
       switch 2 um wide
     - 0.303 uA at typical and 0.869 uA at fast_hot in the bench; ramp
       counts 19.40 and 15.99 cycles at typical, but 24.11 and 16.73 at
       fast_hot, where the stage's output stayed low until the supply
       reached about 1.1 V (not traced further); not kept

Results
-------

The startup bench with the kept circuit (``signoff sim`` as above,
schematic blocks with the extracted core) gives the figures below. At
slow_cold the bench's en-fall case stopped on a time step too small, so
the run is void for sign-off, and its figures were read from its log and
its waveforms.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - novref_supply_ua, unchanged circuit
     - 5.05 uA
     - not run
     - 5.75 uA
   * - novref_supply_ua
     - 0.437 uA
     - 0.340 uA
     - 1.053 uA
   * - change between the last two microseconds
     - -0.54 %
     - -0.59 %
     - -1.84 %
   * - start-up cycles, en edge, vtune 0.3 and 0.65 V
     - 17.01, 14.02
     - 23.12, 21.60
     - 15.14, 10.97
   * - start-up cycles, supply ramp, vtune 0.3 and 0.65 V
     - 19.12, 15.76
     - 31.95, 29.58
     - 16.95, 11.85

The own row novref_supply_ua (at most 1.0 uA) is met at typical and
slow_cold and missed at fast_hot by 0.05 uA, about the start current that
flows into the pull-down. Cutting it needs a rail-level signal from the
comparator that is valid on a supply ramp, which the leaker-loaded stage
was not at fast_hot.

The restart bench at typical with the kept circuit gives 21.89 restart
cycles, 0.92 % settling, 0.39 % overshoot, a 49.6 % shortest pulse,
0.0136 uA disabled, 0.1 mV on clk without a reference and 1.363 uA with
ibias absent, as before the change except for about 0.02 uA of the
comparator's tail in the last figure.
