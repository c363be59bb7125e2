Start-up slow and fast at fast_hot
==================================

At fast_hot, with vtune 0.3 V and a 5 us vdd ramp, the first circuit reached
full swing in 21.1 cycles against the startup row's 20 (typical 11.4,
slow_cold 9.3). After every en edge the clock also ran 50 to 55 % above its
settled frequency for about eight cycles, and its first cycle was a 40 ns
runt.

pbias starts from vss at enable, because the PMU's sink pulls ibias down
while en is low, and it settles with a time constant of about 0.2 us set by
the 1.7 pF on the line and the input diode's transconductance. Until it
has settled every tail unit is over-driven, the replica's too. The replica
loop follows, so nbias rose to about 0.97 V against 0.73 V settled, and the
ring runs fast because its loads are too strong. The same lag appears on the
supply ramp, where the 1 pF on the ibias pin takes about 0.26 uA per V/us of
slope from the diode.

Three changes to the first circuit each gave the worst figure at fast_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst cycles
   * - none (baseline)
     - 23.5
   * - boost capacitor a quarter the size, or the boost removed
     - 23.5, 22.7
   * - OTA tail current doubled (kept), or a limiter on the output current,
       or both
     - 21.1, 27.5, 24.1
   * - doubled tail and a vrep clamp four times wider
     - 21.2

The circuit was then changed as a whole. enable_control holds the replica
loop off (the amplifier output on its supply, nbias on vss, below every
corner's need) until a first timer has run, then holds clk low until a
second timer has run, and releases it through a latch that is transparent
only while the clock buffer wants clk low. Both timers charge a small
capacitor with a leaker-sized current. A pbias unit was tried first, but
its own overdrive made the timer fastest at fast_hot, where pbias is
slowest. The startup bench gave the figures below (schematic blocks with the
extracted core, ``signoff sim`` startup at the three corners).

.. list-table::
   :header-rows: 1

   * - Run (cycles, fastest cycle above settled, shortest pulse)
     - typical
     - slow_cold
     - fast_hot
   * - en edge, vtune 0.3 V
     - 15.2, 6.4 %, 47.0 %
     - 20.9, 3.8 %, 48.5 %
     - 14.4, 9.2 %, 45.2 %
   * - en edge, vtune 0.65 V
     - 11.7, 6.3 %, 46.9 %
     - 16.8, 3.4 %, 48.6 %
     - 9.8, 9.9 %, 44.3 %
   * - supply ramp, vtune 0.3 V
     - 12.6, 15.2 %, 43.3 %
     - 11.8, 4.2 %, 48.2 %
     - 23.1, 19.4 %, 41.4 %
   * - supply ramp, vtune 0.65 V
     - 9.9, 14.6 %, 43.3 %
     - 9.2, 4.2 %, 48.2 %
     - 15.5, 18.6 %, 41.4 %
   * - en fall 10 ns after a rising edge
     - 6.7 %, 46.8 %
     - 3.6 %, 48.5 %
     - 10.3 %, 44.2 %

The startup row is still missed, at slow_cold on the en edge and at
fast_hot on the supply ramp. The timers run 1.5 times longer at slow_cold
than at fast_hot, while pbias needs about twice as long at fast_hot. On the
ramp the timers end while vdd is still rising, so clk is released while the
pin capacitance still over-drives the tails. A hold that ends only once pbias
has stopped moving, or a pbias line that does not lag the supply, is the
next step.

Holding nbias on vss has a cost of its own. At the loop's release the ring's
tails leave triode, and their drains' step couples into pbias and pbias_t,
which dip by 3 and 15 mV at fast_hot and over-drive the tails for another
0.3 us.

Ring loads of four devices
--------------------------

With the ring loads changed to two series pairs in parallel and the
varactors scaled, the replica loop overshoots after its release. At fast_hot
and vtune 0.3 V nbias rose to 0.84 V against 0.73 V settled about 0.5 us after
the release and came back within 2 % about 1 us after it, while the clock
timer ended after 0.3 us (scratch transient of the extracted core with the
enable and bias cells of the first design, which rose to 0.86 V). clk was
then released into a ring running up to 63 % fast. The same enable transient
also showed that the timers are sensitive to anything that loads or switches
their long current sources.

.. list-table::
   :header-rows: 1

   * - Change (four-device loads in every row)
     - fast_hot cycles, fastest, shortest
     - slow_cold cycles, fastest, shortest
   * - timer sources gated on present_n and run_n (timers about 0.2 us
       longer at fast_hot)
     - 20.6, 26.0 %, 35.2 %
     - not run
   * - timer sources switched on their drain side (clock timer cut short)
     - 18.6, 63.2 %, 25.3 %
     - 15.0, 76.7 %, 19.8 %
   * - first-design timer sources, clock timer capacitor tripled
     - 18.6, 23.3 %, 34.7 %
     - 22.8, 0.1 %, 50.2 %

With the kept design the startup bench gives the rows below at the three
corners. The en fall now comes at the first rising edge 4 us after en,
because at slow_cold the longer hold left fewer than ten settled cycles
before the fall at 3 us.

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow_cold
     - fast_hot
   * - startup (at most 20 cycles)
     - 16.9
     - 22.8
     - 18.6
   * - startup_overshoot (at most 20 %)
     - 0.5
     - 0.1
     - 23.3
   * - startup_short_pulse (at least 40 %)
     - 49.5
     - 50.2
     - 34.7

The startup row is missed at slow_cold (en edge at vtune 0.3 V) and
startup_overshoot and startup_short_pulse at fast_hot (en edge at vtune
0.3 V, and the supply ramp at vtune 0.65 V with 37.8 %).

The figures are the worst of the startup bench's runs (schematic blocks with
the extracted core, ``signoff sim signoff/robustringclock.toml startup
--corner CORNER --samples 0``). The kept design is the last row. The clock
timer now spans the nbias overshoot at slow_cold, where it runs longest, but
not at fast_hot, and every cycle it adds at slow_cold counts against the
startup row there. Timers that spread 1.5 times over the corners cannot meet
both rows. The next step is to cut the overshoot at its cause in the loop, or
to end the hold when nbias has stopped moving.

Later the clock buffer's hold device was split into a long device at vdd and
a short switch at the output, because the channel charge of the single long
device kicked the buffer output above vdd at clk_en's rise (note on the hold
device). That kick had also shortened the first pulses after the hold. The
sign-off run then gives, at fast_hot, startup_overshoot 16.1 % (met) and
startup_short_pulse 39.8 % (en edge at vtune 0.3 V), while the startup row
stays at 22.8 cycles at slow_cold.
