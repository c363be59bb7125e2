Start-up hold on settled bias
=============================

clk is held after enable, and after a reference comes back, by two timers in
enable_control. The loop timer releases the replica loop through run, and
the clock timer then sets go, which sets the clk_en latch in a clk low
phase. Both charge a small capacitor from a long-channel source. Source
current and capacitance move together over the corners, so in the runs below
the timers took 0.51 and 0.70 us at fast_hot but 0.84 and 1.14 us at
slow_cold. They were sized
at fast_hot, where the replica loop recovers slowest, and at slow_cold they
hold clk for about 0.3 us after the ring has settled.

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
give with the loop released as it is today. The runs are scratch transients
of the startup deck's enable case at vtune 0.3 V and of its supply ramp,
schematic blocks with the extracted core, with the bias nodes saved.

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

The loop's release decides as much as the clock's. At the release the
replica's vrep falls from its clamp, near vref plus a threshold, and the
Miller capacitor carries that fall onto the amplifier output, which turns
the output stage's nmos off. nbias then overshoots by 0.18 V at slow_cold
and by 0.17 V at fast_hot, and the amplifier's tail current slews
it back. At slow_cold that recovery takes about 0.9 us, whatever pbias is
doing; at fast_hot it is slower, and faster the closer pbias has come to its
level.

Attempt: loop released at present
---------------------------------

The loop timer's capacitor was cut to 1.5 um square, so run follows present
within 80 ns, and the clock timer was made long enough to keep clk held, so
that the ring's settling could be read as above.

.. list-table::
   :header-rows: 1

   * - Corner, en edge, vtune 0.3 V
     - ring within 2 %
     - least count
     - with the loop timer
   * - slow_cold
     - 1.72 us
     - 12.6
     - 19.0
   * - fast_hot
     - 2.24 us
     - 18.6
     - 15.0

At slow_cold the recovery from the overshoot now runs while pbias settles,
and the least count falls by six cycles. At fast_hot nbias overshoots by
0.43 V instead of 0.16 V and comes back with a time constant of about
0.45 us, so the early release costs 3.6 cycles there. The loop's release
must therefore wait for pbias to come within a few tens of mV, which is
where the loop timer releases it at fast_hot (pbias 35 mV low). At both
corners pbias approaches its level with a time constant of about 0.22 us
once present is up, so a slope of about 150 mV/us marks that point.

What the clock's release must see
---------------------------------

Once the loop regulates, the ring's period follows the tails' current,
because the loop keeps the swing right for whatever current the tails carry.
In the runs above the first period within 2 % came with pbias about 3 mV,
pbias_t 5 to 9 mV and nbias 4 to 10 mV from their settled levels, and
nbias moved the period by about 0.45 % a mV at slow_cold.

A window of vrep against vref does not see this. At fast_hot, with the loop
timer, vrep sat within 4 mV of vref while nbias was still 157 mV high and
the ring 18 % fast, since pbias_t was then 49 mV low and the loop was
tracking it correctly. vrep also settles off vref, by -1.5 mV at slow_cold
and -3.1 mV at fast_hot, and carries 14 and 7.5 mV peak to peak at twice the
ring frequency, so a window needs filtering ahead of it and is useful only
as a check that the loop has stopped slewing.

Ripple on the lines themselves, at twice the ring frequency, is 0.2 mV peak
to peak on pbias, 0.5 to 0.7 mV on pbias_t and 1.7 to 3.7 mV on nbias. A
slope detector on pbias and pbias_t therefore needs no filter, while one on
nbias needs about 0.2 us of filtering. With a settling time constant of
0.22 us, 2 mV of remaining error is a slope of about 9 mV/us, which is 9 nA
through 1 pF of sense capacitance. Comparing a line with a low-passed copy
of itself gives a voltage of slope times time constant, but for 8 mV at
9 mV/us that time constant is 0.9 us, and the copy carries the start step
for several time constants, so it is slower than the timers. The detector
has to sense the capacitor current itself, at a threshold of about 10 nA
for the fine condition and 30 nA for the loop's release, against leakage
that at 105 C reaches a fraction of a nA in small devices.

Supply ramp and restart
-----------------------

At slow_cold the supply ramp is not limited by the hold. With en high and
no reference present, the detector's pull-up keeps pbias near vdd, and the
pin stage's gate is still low, so pbias follows the ramp 0.07 V below vdd.
present rises only when pbias has fallen back to the detector's level, 0.94
us after the ramp's end, because the sink's 1 uA discharges the line's
2 pF by about 0.5 V/us. The same pull-up acts while ibias is lost, so a
reference that comes back after 3 us probably starts from the same place;
the restart bench was not run. Even a release exactly when the ring is within 2 % gives
27.7 cycles on the ramp with the loop timer. A hold on settled conditions
can recover the timers' excess only; the ramp and the restart also need
pbias to wait nearer its level while no reference is present, or a faster
first approach.

Status
------

The timers are kept. The hold on settled conditions needs a current-mode
slope detector on pbias for the loop's release and on pbias_t and pbias (or
a filtered nbias) for the clock's release, with a filtered window of vrep
against vref as a check that the loop has stopped slewing, and a faster
approach of pbias after the ramp and after a restart.
