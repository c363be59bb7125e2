Clock stopped on a supply step
==============================

The tails of the ring, the replica, the clock buffer and the OTA take their
gate voltage from the input diodes, whose gate-drain node is the ibias pin.
In the first drawn design the tails' gates sat on that node itself, with the
bench's 1 pF on the pin and about 1.7 pF of line, all of it referred to
vss. A vdd step of 120 mV in 10 ns therefore moved every tail's Vsg by the
whole step until the PMU's 1 uA sink or the diodes had moved the node after
it. On a step down the tails and the detector's unit in enable_control fell
below the detector's leaker, present dropped, and the enable sequence
restarted with nbias on vss. On the supply_step bench (vtune 0.65 V) one
clk period lasted 1.9 us after 1.20 to 1.08 V against 122 ns settled.

Fix
---

The diodes' node and the tails' lines are now separate. ring_core brings
out the tails' gate lines as pbias_line and pbias_t_line beside the diodes'
nodes pbias and pbias_t, and the new block bias_filter joins each pair
through a 1800 um rhigh (about 5.3 MOhm). Each line has a MIM capacitor to
vdd (30 by 30 um on pbias_line, 26 by 26 um on pbias_t_line), and the
resistor bodies sit over an n-well on vdd, so that a line moves with vdd at
a step and follows the diodes' node only with a time constant of about
10 us. The OTA, the clock buffer and the PTAT block's start trickle take
their gate from pbias_line. A transmission gate across each resistor closes
while clk_en is low, so that the lines settle with the diodes at enable and
after a lost reference. While disabled both lines are parked on vss, as the
diodes' nodes are, because their capacitors would otherwise lift them with
vdd at power-up.

The reference detector stays on the pin, where a lost ibias shows at once.
Its present signal now ignores a short dropout once clk runs: the node lost
charges from a 0.15/20 um source into a 10 by 10 um MIM capacitor and is
cleared at once, so only a loss longer than about 0.3 us restarts the
sequence. While clk is held, and with en low, lost follows at once, so the
start and disable sequences keep their timing. A step down of vdd pulls det
low for about 0.1 us, because the channel charge of the 100 um leaker
source kicks the leaker's mirror gate. Three details were met on the way:

- A 100 um source switched at lost dumped its channel charge on lost and
  lifted it most of the way in one step, so the first delay acted within
  15 ns. The source is 20 um long and lifts lost by about 0.15 V.
- The detector's pbias pull-up, switched by det, lifted the filtered line for
  microseconds after each det dip, so the detector and its pull-up stay on
  the pin rather than the line.
- With the pull-up switched by present instead, the detector held det high
  with ibias absent and clk ran (clk_noref_v 1.21 V, noref_supply_ua
  5.3 uA at typical, run 7 below).

Results
-------

Schematic blocks with the extracted core, ``signoff sim`` at typical, one
run folder each under /tmp/bias.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - supply_step_pct
     - supply_ripple_pct
   * - run0
     - baseline
     - 1441.3
     - 12.95
   * - run3
     - rhigh 680 um, MIM to vdd, bypass; detector and pull-up on the line
     - 1432.3 (clk stopped)
     - 10.53
   * - run5
     - loss delay with the switch at vdd, pull-up switched by present
     - 57.0
     - 8.32
   * - run6
     - rhigh 1800 um, MIM 40 and 36 um, resistor bodies on vdd
     - 60.8
     - 8.87
   * - run10
     - detector and pull-up on the pin, fast loss while clk is held, MIM 30
       and 26 um, 1 um bypass devices (kept)
     - 59.8
     - 9.04

At slow_cold the kept design gives 110.6 % and 12.3 % (run15), the longest
period 222 ns against 105.5 ns settled, and the clock does not stop there
either. fast_hot was not run. The clock no longer stops, and after each step the period is within 0.5 %
of its settled value after about six cycles. The rows are still missed.
The largest deviation (+60 % at 1.20 to 1.08 V, -17 % on the steps up)
lasts three to four cycles and comes from the replica loop. At the step
vrep falls from 0.30 to 0.21 V, nbias then falls from 0.646 to 0.546 V
within 0.3 us and recovers after about 0.8 us. A 300 fF capacitor from the
OTA output to its supply, tried outside the design, did not remove the dip.
The line also follows only about 94 % of a step (pbias_line 9 mV above the
diodes' node after 1.20 to 1.08 V, decaying with the filter's time
constant), which moves the period by about 1 %.

The startup bench at typical with the kept design (run11) gives 17.16
cycles, startup_overshoot 5.7 %, startup_short_pulse 47.0 %, disabled_ua
0.012 uA, clk_noref_v 82 uV and noref_supply_ua 0.88 uA, against 16.9
cycles, 0.5 % and 49.5 % before. The lines' capacitors slow the bias
settling at enable.

The other benches at typical with the kept design: clock gives 8.147 MHz,
duty 49.77 to 49.88 % and swing 100.2 % (run12), and supply_pushing is
1.02 % (run13), and power is 16.89 uW at 7.999 MHz (run14). The unit array of the drawn core is 1.8 um wider for the
two diode buses, and the core's area is 2825.8 um2 against 2763.1 um2;
``signoff run`` on the core configuration passes (DRC, LVS, the layout
fault and the sweep rows, tune_low 6.80 MHz at worst and tune_high
10.04 MHz at worst), and the own rule script reports no violation.
