Operating point of the enabled oscillator
=========================================

The clock, sweep, supply, temperature, power and duty_spread benches
started from zero supply and waited for the start-up (timers and loop
release) before their windows at 3.5 us. A clock run then took six to eight
CPU minutes, and the whole sign-off about 45 minutes on 8 cores against the
architecture's 25.

They now solve the operating point enabled, with the clk_en latch set by
.ic and the ring held off balance, and run from there; the start-up stays
the startup bench's. With only the ring's output held (0.3 V against 0 V),
the operating point failed in 8 of the 20 mismatch samples of the clock
bench at typical: gmin and source stepping failed and so did ngspice's
transient fallback. .nodeset values on the bias lines and the latch outputs
did not cure it (6 of 20 still failed), and with the ring hold removed every
sample converged, which placed the trouble in the ring held at one node
only. Holding the second stage's output as well (r2p at 0.3 V, r2n at 0 V)
let all 20 samples converge by dynamic gmin stepping, and the ring starts at
once from that state. At typical the clock bench gives 8.1695 MHz and duty
49.78 to 49.85 % against 8.1694 MHz and 49.83 to 49.87 % from zero supply.

At slow_cold the enabled operating point still failed in the clock and
supply benches, because nodes between two off devices see almost no
conductance at ss and -40 C. The benches therefore add rshunt, a resistor
from every node to ground. At 1 TOhm the clock bench converged at slow_cold
but the supply bench's 1.2 V point did not. An operating-point grid (each
corner at 1.08, 1.2 and 1.32 V, -40, 27 and 105 C and vtune 0.3, 0.65 and
1.0 V, and the 20 mismatch samples at typical at 0.3 and 0.65 V) then
converged at every point with 10 GOhm, and missed one point with 1 TOhm. The
10 GOhm shunts carry 0.1 nA at 1 V, against 50 nA in the smallest branch.
