Sweep staircases: en pin time step and supply settling
======================================================

The first vtune sweep at slow_cold (``make sweep-vtune``) stopped at 22.3 us
with its time step too small on the en pin, as the en latch closed after a
vtune step of 0.05 V in 10 ns. The six points from 0.75 to 1.00 V had no
figure. ``itl4=100`` did not help, while 50 ns ramps or ``reltol=5e-5`` ran
through. The vtune steps of benches/sweep_vtune.sp now ramp over 50 ns, and
the three corners were run again with every point measured. The en pin is
the node whose 5 fF wire load was added earlier for a similar stall in one
duty-spread sample.

The first supply sweep allowed 0.5 us after each 0.04 V step. A supply step
kicks the bias lines and moves the frequency by up to about 15 % at
slow_cold (6 % at fast_hot) for about 1.1 us, so those points were off by up
to 0.8 %. The sweep driver's check of the frequency's drift between the two
halves of a window flagged them. The settling is now 1.5 us.
