Startup bench operating point
=============================

The startup bench gave no node an initial condition, and its operating point
converged only through ngspice's transient fallback. With the enable timers
and latches added, the fallback failed outright at slow_cold, because the
disabled state holds many floating nodes and a latch can settle either way.

Every run of the bench now starts from zero supply and brings vdd up in
0.1 us with en low. en rises at 0.5 us. Its vref, vtune and vb sources are
already up at t = 0, so at slow_cold the operating point still comes from the
transient fallback, which then settles a circuit with no supply. The
latches cannot power up into a state that holds itself: the clk_en latch is
cleared while the clock timer has not run, and the en latch is transparent
whenever clk_en is low, so a latch that powers up enabled clears itself.

The other transistor benches started on a steady supply, with initial
conditions near the typical operating point on pbias, pbias_t and nbias. With
the latches in place their operating point stopped converging at slow_cold:
the sweep bench ended with "Transient op failed, timestep too small", with or
without the initial conditions. They then started from zero supply like this
bench and opened their windows at 3.5 us, after the hold had ended at every
corner, which made the sign-off run about 45 minutes long. They have since
moved to an operating point solved enabled, with the clk_en latch and two
ring stages given initial conditions (note on the enabled operating point).

The bench prints the bias nodes 10 ns before en. The startup runs gave the
values below (schematic blocks with the extracted core, ``signoff sim``
startup).

.. list-table::
   :header-rows: 1

   * - Node (parked value)
     - slow_cold
     - fast_hot
   * - pbias (vss)
     - 0.5 mV
     - 4.0 mV
   * - pbias_t (vss)
     - 0.1 mV
     - 0.3 mV
   * - nbias (vss)
     - 0.0 mV
     - 0.0 mV
   * - det (vss)
     - 0.0 mV
     - 0.2 mV
   * - OTA output, from its switched supply (same)
     - -93 mV
     - -103 mV
   * - vrep (floating)
     - 0.357 V
     - 0.166 V

Every driven node sits at its parked value. The OTA output and vrep float
while disabled, since their supplies are switched off, and neither sets a
starting condition that matters: the output is pulled to its supply when the
switch closes, and vrep follows the replica's tail.
