Model supply coefficient taken on a transient
=============================================

The model bench first took kd from the end of its staircase: the supply
moved to the two other values of 1.08, 1.20 and 1.32 V over a 0.6 us ramp
and was measured 0.4 us later. A supply step kicks the bias lines and moves
the frequency for about 1.1 us, so those points lay on the transient. The
law gave kd -0.090 1/V at typical and 2.2 % of pushing, against 1.06 % on
the supply bench.

kd now comes from five runs of their own at 1.08 to 1.32 V in 0.06 V steps,
each started from the enabled operating point at its supply with no step,
and measured from 1.2 us on. At typical the periods settle within 0.01 %
by 1.1 us, and the bench fails unless the two halves of each window agree
within 0.05 %. The fit no longer depends on how the bias lines follow a
supply step. At typical kd is now -0.0437 1/V, and the law gives 1.049 %
of pushing against 1.051 % on the transistors of the same bench (schematic
blocks with the extracted core).
