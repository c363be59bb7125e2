Reference lost while the clock runs
===================================

In the design with the filtered bias lines, enable_control combined its two
reference detectors ahead of the loss delay. det (one tail unit against the
leaker) and vok (the vref comparator) met in one NAND, whose output charged
the delay's capacitor, so a vref loss while clk ran was ignored for the
whole delay. During that time the replica loop, which tries to bring vrep
down to 0 V, drives nbias up and the ring speeds up. When present did fall,
go fell at once and a pull-up on go cleared the clk_en latch in any phase,
so a restart could end a clk high pulse early. No bench saw either case,
since clk_noref_v applies vref at 0 V only from the en edge, where the delay
is bypassed.

With vref stepped from 0.3 to 0 V in 10 ns while clk ran (typical, vtune
0.65 V, runs described under Results), that cell lowered present 384 ns
after the step. nbias rose from 0.65 to 0.85 V, one clk cycle ran 35 %
above the settled frequency, the high pulses shrank to 37 % of the period,
and the pulse under way when clk_en was cleared ended at 16.2 % (step 0.2
of a period after a rising edge) and 27.2 % (0.35).

Design
------

present is the NOR of lost and vbad. lost is the loss delay's node, driven
by det alone, and vbad is vok inverted, so a vref loss reaches present
through two gates while a det dip shorter than the delay still restarts
nothing. The delay itself is unchanged: lost charges from a 0.15/20 um
source into a 10 by 10 um MIM capacitor while det is low and clk_en is set,
and follows det at once while clk is held or en is low.

The vref comparator's tail was a 0.15/100 um device from vdd. It is now
0.15/25 um, fed from the detector's switched supply through a switch that
opens while det is low, so that with ibias absent it draws nothing. A deck
of the comparator's devices alone gives the figures below over the three
corners and four crossings.

.. list-table::
   :header-rows: 1

   * - Tail
     - Tail current (nA)
     - vok falls after a vref step (ns)
     - vref at which vok falls (V)
   * - 0.15/100 um
     - 28 to 104
     - 61 to 133
     - 0.047 to 0.129
   * - 0.15/25 um
     - 115 to 420
     - 26 to 47
     - 0.085 to 0.147

The clk_en latch is cleared only while phase is high (clk low), through the
same pair of devices that set it, and the pull-up on go is removed. run is
held while clk_en is set, so that at a restart the loop keeps nbias until
clk has stopped, and the clock timer is reset from the loop timer directly.
go therefore still falls a few nanoseconds after present. With run falling
at once, as first tried, the loop pulled nbias to vss and the stalling ring
let the clock buffer end a high pulse early (43.9 % at typical).

With ibias lost, the ring and the clock buffer lose their tail current once
their lines follow the pin, and they can stop with clk high, where the
phase path never clears. A stalled-phase timer covers that case. Once go is
low, a 0.15/20 um source charges a 10 by 10 um MIM capacitor while phase is
low, and phase high or go high resets it. A high phase longer than the
timer clears clk_en. The timer runs from the later of the go fall and the
clk rise, so the pulse it ends is at least as long as the timer. A deck of
the timer's devices alone gives its length.

.. list-table::
   :header-rows: 1

   * - Corner
     - Timer (ns)
   * - typical
     - 307
   * - slow_cold
     - 428
   * - fast_hot
     - 247
   * - ff, -40 C, 1.32 V
     - 178
   * - ss, 105 C, 1.08 V
     - 576

Every settled high phase is shorter, about 100 ns at most (vtune 1.0 V,
period about 190 ns), so a running ring always clears through the phase
path first. The source is fed only while clk_en is set, which keeps its gate
current off while disabled and still clears a latch that powers up set with
en low, as the pull-up on go used to.

Three details were met on the way:

- A pbias unit as the comparator's tail was as fast (26 to 34 ns in the
  same deck) and needs no switch, but it puts another unit's gate on the
  ibias pin. The 0.15/25 um device with its switch was kept.
- With present as a NAND of the delayed ibias signal and vok, the ring
  stopped in the other state after the short run pulse that the
  reference-absent enable gives, the buffer's output crossed mid-rail for
  about 0.3 us, and the crowbar current of the phase inverter raised
  noref_supply_ua to 1.54 uA at typical. The NOR keeps the earlier
  timing of present's fall.
- With the timer source's gate on clk_en_n the enabled operating point
  failed at ff, -40 C, 1.32 V. With the gate on vss it converged, but the
  source's gate current added 0.2 nA to the disabled current at typical. A
  switch on clk_en_n above the source converges at all 27 combinations of
  process, -40, 27 and 105 C and 1.08, 1.20 and 1.32 V, at vtune 0.3, 0.65
  and 1.0 V.

Results
-------

The figures below come from transients of the whole oscillator on the bias
path with the filtered lines (schematic blocks with the extracted core),
in the startup bench's harness, each started from the enabled state of the
other benches and run with ``signoff sim`` through a configuration that
adds the cases to signoff/robustringclock.toml. They are not benches of the
sign-off configuration. Each deck first runs 3 us with the references
held, and the mean clk period of that DC-started run is the reference for
its figures. vtune is 0.65 V and en is high throughout.

vref stepped from 0.3 to 0 V in 10 ns, at twenty phases of clk (0 to 0.95
of a period after a rising edge, in steps of 0.05). No clk cycle after the
step is faster than the reference, because clk stops within one high
phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference period (ns)
     - present falls after the step (ns)
     - clk_en falls after the step (ns)
     - Shortest high pulse after the step
     - Highest clk from 0.5 us after the step
   * - typical
     - 121.60
     - 32.6
     - 36 to 93
     - 46.1 %
     - 0.8 uV
   * - slow_cold
     - 101.89
     - 37.1
     - 43 to 85
     - 44.0 %
     - 14 uV
   * - fast_hot
     - 110.80
     - 28.8
     - 32 to 82
     - 48.7 %
     - 21 uV

The shortest pulse is the one that starts just before clk_en can fall, and
the rise of nbias in the 30 to 40 ns before present falls shortens it. At
typical, steps 0.66 to 0.695 of a period after a rising edge, where go
falls as phase falls, gave either no pulse or a whole one (46.0 %). At
slow_cold the step 0.5 of a period after a rising edge stopped ngspice on a
time step too small 43 ns after the step, as clk_en cleared. Steps 0.1 ns
earlier and later ran through.

ibias lost for 3 us and back (the sink's iref and ibc set to 0 and back in
10 ns), at typical, 0.1, 0.35, 0.6 and 0.85 of a period after a rising
edge. The first two fall inside a high phase. With the filtered lines the
ring keeps running on their capacitors, det falls 0.29 us after the loss as
the pin rises, and present falls 0.32 us later, 609 ns after the loss in
every case.

.. list-table::
   :header-rows: 1

   * - Loss at
     - clk_en falls after the loss (ns)
     - Last high pulse
     - Highest clk from the clk_en fall to the return
     - First clk rise after the return (us)
   * - 0.1
     - 661
     - 50.5 %
     - 0.07 mV
     - 2.63
   * - 0.35
     - 630
     - 50.4 %
     - 0.05 mV
     - 2.63
   * - 0.6
     - 615
     - 50.6 %
     - 0.11 mV
     - 2.62
   * - 0.85
     - 615
     - 50.5 %
     - 0.15 mV
     - 2.59

In the first two cases present falls inside a high pulse, which finishes
before clk_en falls. Over each run no clk cycle is faster than the
reference and no high pulse is shorter than 49.6 % of it. After the return
the sequence restarts and clk runs 8.7 to 12.9 % slow, because the filtered
lines are released on unsettled values (DR35 of the design review).

The same loss with the filter's resistors shortened to 5 um and its
capacitors to 2 by 2 um, so that the lines follow the pin, shows the
stalled-phase timer at work. The ring slows as its tails lose current (high
pulses of 55 to 314 % of the period), present falls 675 ns after the loss,
and no cycle is faster than the reference.

.. list-table::
   :header-rows: 1

   * - Loss at
     - clk_en falls after the loss (ns)
     - Cleared by
     - Last high pulse
   * - 0.1
     - 682
     - phase
     - 119.0 %
   * - 0.35
     - 682
     - phase
     - 102.2 %
   * - 0.6
     - 1001
     - stalled-phase timer
     - 314.0 %
   * - 0.85
     - 718
     - phase
     - 149.7 %

clk stays below 0.1 mV from the clk_en fall to the return, and clk restarts
2.3 us after the return within 1 % of the reference.

Supply step at ff, -40 C
------------------------

The loss delay must outlast the dip of det on a supply step. On the bias
path with the filtered lines the dip at ff, -40 C (the fast_cold crossing)
is longer than the delay at both pin capacitances. The times below are how
long det stays below its inverter's threshold after a step of 120 mV in
10 ns, with the delay's capacitor made 40 by 40 um so that no restart cuts
the dip short, against the delay at the same corner and supply, from det's
fall to present's fall with the ibias sink turned off.

.. list-table::
   :header-rows: 1

   * - Step
     - Pin capacitance
     - det below its threshold (ns)
     - Loss delay (ns)
   * - 1.32 to 1.20 V
     - 1 pF
     - 430
     - 172
   * - 1.32 to 1.20 V
     - 2 pF
     - 717
     - 172
   * - 1.20 to 1.08 V
     - 1 pF
     - 235
     - 196
   * - 1.20 to 1.08 V
     - 2 pF
     - 395
     - 196

With the 10 by 10 um capacitor each of these steps restarts the sequence at
ff, -40 C. present falls 202 to 232 ns after the step, clk_en follows in a
low phase 6 to 9 ns later, and no high pulse is cut. A delay that outlasts
the 2 pF dip by half again would be about 1.1 us at this corner, and about
twice that at slow_cold, where the delay's source is weakest. It is to be
sized again on the bias path that replaces the filter.

En fall just before a clk edge
------------------------------

The pull-up on go also served the en fall of DR27 of the design review. En
falls 2 to 5 ns before a clk rising edge, the en latch closes, the blocks
power down while clk_en is still set, and the buffer's output falls. The
pull-up then cleared clk_en at once and clk gave a runt of 2 to 5 ns. Now
phase is low when go falls, and the stalled-phase timer ends the pulse. At
typical (enabled state, vtune 0.65 V) an en fall 5, 3 and 2 ns before the
edge gave one clk high pulse of 356 to 358 ns (293 % of the period). An en
fall 10 ns or 1 ns before the edge gave no pulse shorter than 49.8 %, and
one at the edge stopped ngspice on a time step too small as clk_en cleared.
The pulse is no longer short but it is long, and the fix of DR27, powering
down only after clk_en has fallen, is still open.

Startup bench
-------------

``signoff sim`` startup at typical, with the committed cell and with this
one (schematic blocks with the extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - startup, worst of four runs (cycles)
     - 17.503
     - 17.554
   * - startup_overshoot (%)
     - 1.639
     - 1.869
   * - startup_short_pulse (%)
     - 48.982
     - 48.839
   * - disabled_ua
     - 0.01214
     - 0.01225
   * - clk_noref_v (V)
     - 9.2e-5
     - 8.5e-5
   * - noref_supply_ua
     - 1.1125
     - 1.066

The worst overshoot and shortest pulse both come from the 5 us supply
ramp at vtune 0.65 V. There the clock is released 138 ns earlier than
before, because go rose while phase was high and clk_en was set at once,
and the run's own last ten cycles, its reference, are still 24 % below the
DC-started frequency (DR35). The same bench at slow_cold gave 23.525
cycles, 1.487 % and 48.596 %; fast_hot was not run with this cell on the
filtered lines.

The figures of this note come from the bias path with the filtered lines,
which the common-gate pin stage has since replaced. On that stage the
restart bench of the sign-off configuration judges the vref step and the
ibias loss at every corner (startup_overshoot, startup_short_pulse,
clk_noref_v and the restart rows), and signoff/pending lists what it
misses.
