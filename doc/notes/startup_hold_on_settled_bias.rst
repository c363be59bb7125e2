Start-up hold on settled bias
=============================

clk is held after enable, and after a reference comes back, by two timers in
enable_control. The loop timer releases the replica loop through run, and
the clock timer then sets go, which sets the clk_en latch in a clk low
phase. Both charge a small capacitor from a long-channel source. Source
current and capacitance move together over the corners, so in the runs below
the timers took 0.51 and 0.70 us at fast_hot but 0.84 and 1.14 us at
slow_cold. They were sized at fast_hot, where the replica loop recovers
slowest, and at slow_cold they hold clk for about 0.3 us after the ring has
settled. The timers are still the design. A hold that ends on settled lines,
built as a slope detector, was tried and is described below with what it
gave and what stopped it.

Figures of the timed hold
-------------------------

``signoff sim`` of the startup bench, schematic blocks with the extracted
core, with the two timers:

.. list-table::
   :header-rows: 1

   * - Run (cycles)
     - slow_cold
     - fast_hot
   * - en edge, vtune 0.3 V
     - 23.12
     - 15.14
   * - en edge, vtune 0.65 V
     - 21.60
     - 10.97
   * - supply ramp, vtune 0.3 V
     - 31.82
     - 16.73
   * - supply ramp, vtune 0.65 V
     - 29.49
     - 11.70

startup_settling is met in these runs (at most 1.33 % at slow_cold and
1.45 % at fast_hot), and so are startup_overshoot (at most 3.1 %) and
startup_short_pulse (at least 47.5 %).

When the lines settle
---------------------

The ring runs while clk is held, so the settling of each line can be read
against the period of the ring in the same run. The table gives the end of
the last ring period more than 2 % off the DC-started period. A release
there, with the ring already running, is the least count that any hold can
give with the loop released as the loop timer releases it. The runs are
scratch transients of the startup deck's enable case at vtune 0.3 V and of
its supply ramp, schematic blocks with the extracted core, with the bias
nodes saved.

.. list-table::
   :header-rows: 1

   * - Case
     - present
     - run
     - go
     - ring within 2 %
     - least count
   * - slow_cold, en edge at 0.5 us
     - 0.60 us
     - 1.44 us
     - 2.58 us
     - 2.32 us
     - 19.0
   * - fast_hot, en edge at 0.5 us
     - 0.60 us
     - 1.11 us
     - 1.81 us
     - 1.90 us
     - 15.0
   * - slow_cold, ramp ending at 5.0 us
     - 5.94 us
     - 6.79 us
     - 7.92 us
     - 7.66 us
     - 27.7
   * - fast_hot, ramp
     - 3.91 us
     - 4.77 us
     - 5.54 us
     - 5.55 us
     - equal to the timed hold

At the loop's release vrep falls from its clamp, near vref plus a threshold,
and the Miller capacitor carries that fall onto the amplifier output, which
turns the output stage's nmos off. nbias then overshoots by 0.18 V at
slow_cold and by 0.17 V at fast_hot, and the amplifier's tail current slews
it back. At slow_cold that recovery takes about 0.9 us, whatever pbias is
doing; at fast_hot it is slower, and faster the closer pbias has come to its
level.

With the loop timer's capacitor cut to 1.5 um square, so that run follows
present within 80 ns, the least count fell to 12.6 cycles at slow_cold but
rose to 18.6 at fast_hot, where nbias then overshot by 0.43 V and came back
with a time constant of about 0.45 us. The loop's release must therefore
wait for pbias to come within a few tens of mV, which is where the loop
timer releases it at fast_hot (pbias 35 mV low). At both corners pbias
approaches its level with a time constant of about 0.22 us once present is
up, so a slope of about 150 mV/us marks that point.

Once the loop regulates, the ring's period follows the tails' current. The
first period within 2 % came with pbias about 3 mV, pbias_t 5 to 9 mV and
nbias 4 to 10 mV from their settled levels. A window of vrep against vref
does not see this: at fast_hot, with the loop timer, vrep sat within 4 mV of
vref while nbias was still 157 mV high and the ring 18 % fast, since
pbias_t was then 49 mV low and the loop was tracking it correctly. Ripple at
twice the ring frequency is 0.2 mV peak to peak on pbias, 0.5 to 0.7 mV on
pbias_t and 1.7 to 3.7 mV on nbias, so a slope detector on pbias and
pbias_t needs no filter ahead of it, while one on nbias would.

At slow_cold the supply ramp is not limited by the hold. With en high and
no reference present, the detector's pull-up keeps pbias near vdd, and
present rises only 0.94 us after the ramp's end, because the sink's 1 uA
discharges the line's 2 pF by about 0.5 V/us. Even a release exactly when
the ring is within 2 % gives 27.7 cycles there.

Attempt: slope detector
-----------------------

The detector was a cell of its own, wired beside enable_control, which then
took loop_ok in place of the loop timer and clock_ok in place of the clock
timer. It sensed while a reference was present and clock_ok was low, and
was off otherwise.

* A MIM from the line drove a sense node held by a pmos diode, which
  carried eight eighth-units from an nmos sink. Two copies of the diode's
  current were compared with sinks of six and eleven eighth-units (seven and
  ten on the clock's sensor), so the sensor read quiet while the capacitor
  carried less than about two eighth-units either way. Each comparison node
  was buffered by an inverter.
* The loop's sensor had 0.16 pF on pbias. The clock's sensor had 0.3 pF
  from pbias and 0.3 pF from pbias_t on one sense node, since both lines
  settle from the same side once the loop runs.
* A hold node was pulled up while its sensor read a slope, discharged by
  one unit while it read quiet, and latched once it had fallen, so that a
  slope passing through zero released nothing. loop_ok needed about 0.15 us
  of quiet pbias, clock_ok about 0.3 us of both lines after loop_ok.
* The unit was 50 to 77 nA from a 100 um pmos, switched at its drain.

Measured alone in a scratch deck with ideal line ramps (schematic, slow_cold
and fast_hot), with 0.13 pF on the loop's sensor and sinks of six and eleven
eighth-units on both sensors, the loop's sensor read quiet between about
-0.1 and +0.12 V/us at slow_cold and between -0.2 and +0.2 V/us at
fast_hot, and the clock's sensor, with both lines ramped together, between
about -0.01 and +0.06 V/us at slow_cold and -0.05 and +0.1 V/us at
fast_hot. The detector drew 0.36 uA while sensing at slow_cold and 1.9 uA
at fast_hot. Disabled it drew 0.6 nA at slow_cold but 56 nA at fast_hot,
which was not traced.

Each of the following was met on the way and mended:

* With the unit's long device switched at its gate or source, forming its
  channel at each start drew charge from the sinks' gate line and pulled
  it to -0.12 V, and the unit took about 1.5 us to bring it back.
  The long device was then left conducting with only its drain switched,
  and an 8 um MIM from the sense signal lifted the line past its level at
  the start.
* On that lifted line the hold nodes' sinks discharged the first hold node
  within 20 ns of present, so loop_ok came at once. The hold sinks were
  given a unit and a gate line of their own.
* At fast_hot the lv nmos carries 6 nA with 20 to 40 mV on its gate, where
  a diode is not saturated, and with plain sinks the comparisons there were
  offset by several eighth-units. Every sink was then self-cascoded like
  the diode, and in a DC run at fast_hot a sink then matched the diode
  within 2.5 %.
* With the diode and copies 1/8 um, their gates added 0.36 pF to each sense
  node and its time constant reached 0.57 us; 0.5/2 um devices replaced
  them.
* With the copies on a switched rail of their own, the rail's drop followed
  the comparison and the nodes sat at mid supply; diodes and copies were
  put on one rail.

With the sense nodes reset to vss while no reference was present, and fed
from the diodes whenever a reference was present, the detector gave these
figures in ``signoff sim`` of the startup bench at slow_cold, schematic
blocks with the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - en edge, 0.3 / 0.65 V
     - ramp, 0.3 / 0.65 V
     - startup_settling
   * - clock_ok after about 0.3 us of quiet
     - 18.55 / 17.24
     - 40.75 / 38.48
     - 4.03 %
   * - clock_ok after about 0.6 us of quiet
     - 23.57 / 22.26
     - 45.77 / 43.50
     - 3.20 % (none on the ramp)

startup_overshoot and startup_short_pulse stayed met (at most -0.3 % and at
least 50.1 %). Two causes came out of scratch transients of the same deck:

* After clock_ok the sinks are off but the diodes were still fed, so the
  sense nodes rose as the diodes' current died away and lifted pbias_t
  through its 0.3 pF for microseconds; the ring ran 3 to 4 % slow long after
  the release whatever the hold's length.
* Each reset of the sense nodes to vss, and each restore by the diodes,
  kicked pbias by about 0.1 V and pbias_t by 0.11 V. On the supply ramp
  present toggled three times between 5.7 and 6.1 us, and loop_ok came at
  7.26 us against the loop timer's 6.79 us.

With the diodes fed only while sensing, so that the sense nodes float and
keep their level outside it, a scratch transient of the enable case at
slow_cold, vtune 0.3 V, gave loop_ok at 1.12 us and clk_en at 2.02 us
against the timers' 1.44 and 2.58 us, and the last ring period more than 2 %
off the DC-started one ended at 2.05 us. In ``signoff sim`` the DC-started
runs of the same deck then found no operating point (gmin and source
stepping failed). A 0.15/10 um pmos that is always off, as a leakage path
from vdd to the sensors' rail, did not restore it.

Status
------

The timers are kept, and the detector is not wired in. It did shorten the
hold on the en edge at slow_cold by about 0.5 us where the sense nodes held
still, so the next attempt starts from the last detector above and needs:

* an operating point for the enabled state with the sense nodes floating,
  for example the detector's latches and sense nodes set by the benches'
  enabled-state initial conditions, which are outside the detector;
* sense nodes that neither move when sensing starts nor drift after it ends,
  without a reset that kicks the lines while present toggles;
* its figures at all three corners and on the restart bench before the
  timers go.

A hold on settled lines can recover only the timers' excess on the supply
ramp. The ramp and the restart also need pbias to wait nearer its level
while no reference is present, or a faster first approach.
