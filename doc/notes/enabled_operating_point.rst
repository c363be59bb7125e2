Operating point of the enabled oscillator
=========================================

The clock, sweep, supply, temperature, power and duty_spread benches
started from zero supply and waited for the start-up (timers and loop
release) before their windows at 3.5 us. A clock run then took six to eight
CPU minutes, and the whole sign-off about 45 minutes on 8 cores against the
architecture's 25.

They now solve the operating point enabled, with the clk_en latch set by
.ic and the ring held off balance, and run from there; the start-up stays
the startup bench's. Holding the ring's output alone (0.3 V against 0 V),
the operating point failed in 8 of the 20 mismatch samples of the clock
bench at typical, where gmin stepping, source stepping and ngspice's
transient fallback all failed. .nodeset values on the bias lines and the
latch outputs did not cure it (6 of 20 still failed), and with no ring hold
every sample converged, which placed the trouble in the ring. Holding the
second stage as well let the 20 samples converge, but the operating point
then failed at slow_cold, and with a shunt resistor on every node (ngspice's
rshunt) it converged or failed from one sample or supply point to the next,
2 of 200 samples failing at 10 GOhm.

Holding every stage's output, in turn high and low, leaves the operating
point only the bias lines, the latches and the clock buffer to solve. An
operating-point grid converged at each of its 81 points (typical, slow_cold
and fast_hot, each at 1.08, 1.2 and 1.32 V, -40, 27 and 105 C and vtune 0.3,
0.65 and 1.0 V) and in all 200 mismatch samples of the duty_spread bench at
typical, with no shunt. The initial conditions are in
benches/enabled_state.spice.

After the step from 0.3 to 1.0 V the ring needs about four cycles (0.7 us)
to settle, and a window that opened 0.3 us after the step read the duty 0.6
points high there. The clock and temperature benches wait 0.7 us after that
step, and the sweep 0.4 us after each 0.1 V step.

With the common-gate pin stage
------------------------------

With bias_input's common-gate stage the held operating point failed again
in single mismatch samples of the clock bench at typical, with nan in every
node after gmin stepping, source stepping and the transient operating point
had each failed. Which samples fail follows the levels at which the ring's
outputs are held, and no set of levels tried converges in all twenty:

.. list-table::
   :header-rows: 1

   * - Outputs held at (V)
     - Samples without an operating point
   * - 0 and 0.3
     - 6, and 7 before the start source's well was taken to vdd
   * - 0.05 and 0.28 (kept)
     - 8 (before the power-down and the vref comparator), then 12
   * - 0.03 and 0.3
     - 12 and 17
   * - 0.04 and 0.29
     - 8 and 17
   * - 0.05 and 0.3
     - 17
   * - 0.03 and 0.27
     - 12 and 17

The last four rows were run on samples 6, 8, 12 and 17 only, from the
transient operating point of the clock bench's deck over 20 ns. itl1 and
itl6 of 500, 50 gmin and source steps, and gmin of 1e-11 left samples 12
and 17 without an operating point. Nodesets of the tails' lines, which
helped the first failing sample, were set from the corner's vdd parameter
and stopped the operating point in decks that alter the supply (the supply
bench at ss, -40 C, 1.32 V, altered to 1.20 V, and the model bench's supply
runs with a fault applied), so they were dropped. The cause of the nan is
not traced, and duty_mismatch stands in signoff/pending.

In the last CI run the same failure stopped the supply_step bench at
fast_hot with its temperature at -40 C (supply_step_pct and
supply_ripple_pct without a figure there), after the power-down signal and
the pin stage's vref comparator were added and the nodesets of the tails'
lines dropped. Which of these moved it was not run apart.
