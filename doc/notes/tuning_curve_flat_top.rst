Tuning curve flat above 0.65 V
==============================

The first ring, with the varactors drawn as several narrow fingers and a
fixed MIM capacitor on each output, tuned only from 0.3 to 0.65 V. Above
that the frequency hardly moved, so the sweep stopped short of tune_low's
7.0 MHz.

The cause was the varactor's C-V step. With narrow fingers the kit's
threshold is low, so the channel was already inverted at vtune 0.65 V, and
the fixed capacitor then diluted what capacitance change remained.

Each varactor was redrawn as one wide finger, whose higher threshold moves
the step toward the middle of the vtune range, and the fixed capacitors were
removed. This also takes the MIM corner out of the tuning range. The sweep
bench gives 6.09 to 11.73 MHz at typical on the schematic (``signoff sim``
sweep, typical).
