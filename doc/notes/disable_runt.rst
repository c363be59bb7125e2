En fall just before a clk rising edge
=====================================

The en latch in enable_control is transparent while clk is low, so that
the clock stops only in a low phase. An en fall a few nanoseconds before a
clk rising edge therefore passes the latch at once, and ena_n rose within
about 2 ns. ena_n powered down the ring, the clock buffer, the amplifier
and both bias blocks together. clk_en, however, clears only through the
detector and the timers (det, present, the loop timer's reset, run, the
clock timer's reset, go, then the clk_en latch), which takes 5 to 10 ns at
typical, and by then the rising edge had closed the clk_en latch. The edge
under way lost its ring and buffer. With a pull-up on go the pulse was cut
to 2.0, 4.0 and 5.0 ns (en fall 5, 3 and 2 ns before the edge, typical,
vtune 0.65 V, measured at review). With the stalled-phase timer that
replaced the pull-up, the buffer's output stayed low and the timer ended
the pulse after about 356 ns instead.

Fix
---

enable_control has a new output, power_down, high only while en is latched
low and clk_en is low. It is a NOR of the latched en and clk_en, followed
by two inverters, the last of them the size of the old ena_n buffer. It
switches the ring core, the clock buffer, the amplifier, the pin stage and
the PTAT block. The pin stage and the PTAT block go with the ring because
their power-down pulls the tails' lines to vss, which would drive the
still-powered tails hard. The detector, the loss delay and the timers
still follow ena_n, so clk_en clears in the next low phase as before. The
pulse under way finishes, and the blocks power down a few nanoseconds
after clk_en has fallen.

Disabled, both inputs of the NOR are low and every block is off as before.
The restart bench gives a disabled current of 0.014 uA at typical and
0.199 uA at fast_hot (``signoff sim``, schematic blocks with the extracted
core), against at most 0.5 uA.
A latch that powers up set with en low still reaches the disabled state. A
deck of the whole oscillator at typical, started without an operating point
from the latched en and clk_en set, with clk high or low, go high or low,
and ibias present or absent, ended all eight cases with clk_en low,
power_down high and 8.7 nA of supply current between 2.5 and 3 us.

Sweep
-----

The startup bench sweeps the en fall over one clk period at vtune 0.65 V.
Each position is a separate run from the enabled state at constant supply
(the bench's DC-started runs). A first run finds a clk rising edge after
0.8 us, the following falling edge and the next rising edge. en then falls
in 1 ns, centred 1 and 10 ns after the first rising edge, midway through
the high phase, 2 ns before and after the falling edge, midway through the
low phase, and 20, 10, 5, 3, 2 and 1 ns before the next rising edge. Each
run lasts 0.5 us beyond the fall. scripts/startup_cycles.tcl judges every
position's pulses from 0.5 us on, where the DC-started run's release has
passed, against the DC-started period, and prints each position's last clk
high pulse and the pulses that began after the fall.

Results
-------

The figures come from ``signoff sim`` of the startup bench at each corner
(schematic blocks with the extracted core). The DC-started period is that
of the same bench's run at vtune 0.65 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC-started period (ns)
     - Last high pulse, no pulse after the fall
     - Last high pulse, one pulse after the fall
     - A pulse follows the fall from
     - Shortest pulse over the sweep
     - Fastest cycle over the sweep
   * - typical
     - 122.11
     - 60.8 ns (49.8 %)
     - 60.8 to 63.7 ns (49.8 to 52.1 %)
     - 5 ns before the edge
     - 49.71 %
     - 0.155 %
   * - slow_cold
     - 102.49
     - 51.4 ns (50.2 %)
     - 51.4 to 53.0 ns (50.2 to 51.7 %)
     - 10 ns before the edge
     - 50.12 %
     - 0.194 %
   * - fast_hot
     - 136.09
     - 66.9 ns (49.2 %)
     - 66.9 to 70.7 ns (49.2 to 51.9 %)
     - 5 ns before the edge
     - 49.12 %
     - 0.139 %

In every position clk ends low and no pulse is shorter than a settled
high phase. Where en falls within a few nanoseconds before the edge, the
last pulse is up to 4 ns longer than a settled one (2.7 % of the period).
present falls during that pulse and stops the PTAT block, whose enable it
is, which is the likely cause. It was not traced further. Over the whole
bench (en edge, supply ramp and sweep) startup_short_pulse reads 49.36,
50.12 and 47.51 % and startup_overshoot 0.75, 0.19 and 3.10 % at typical,
slow_cold and fast_hot, both met. The startup row reads 19.71, 32.77 and
16.80 cycles in the same runs, missed at slow_cold as listed among the open items;
no run of the former cell at slow_cold was made to compare.

The same sweep with the former cell (typical, a scratch deck of the bench's
sweep at 0.5 ns steps) gave a last pulse of 354.7, 356.2 and 356.4 ns (290
to 292 % of the period) for an en fall 5, 3 and 2 ns before the edge, and
whole pulses elsewhere. Neither startup_short_pulse (49.72 %) nor
startup_overshoot (0.134 %) sees that pulse, since one is the shortest
pulse and the other the fastest cycle. The bench prints the last pulse of
each position, but no row bounds it.

Attempts
--------

- Sweep runs at 0.5 ns steps with the fix: four of the twelve positions
  (1 ns after the rising edge, 2 ns before the falling edge, midway through
  the low phase and 1 ns before the rising edge) stopped ngspice on a time
  step too small about 6 ns after the en latch fell, as go fell and clk_en
  cleared with the blocks still powered. At 0.1 ns the same run shows a
  clean sequence. A 2 fF wire load on phase_n let one of them through at
  0.5 ns but not at 0.4 ns. The sweep runs at 0.25 ns, where all twelve
  positions run at the three corners. The sweep with its DC-started run
  took about 9 minutes at typical.
- In the same runs, with both the former and the new cell, the detector's
  switched supply vsd rises to 1.88 V and the vref detector's output to
  1.97 V when ena_n rises, and its tail node falls to -0.54 V. The gates of
  the long timer and leaker sources on ena_n couple the edge onto vsd,
  which floats once its switch opens. This was not changed here.
