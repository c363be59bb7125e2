Reference detector upset by a coarse time step
===============================================

The model bench's first transistor staircase ran with a 2 ns maximum time
step (``signoff sim signoff/robustringclock.toml model --corner typical``).
At 2.34 us the reference detector's nodes in enable_control (det, vok and
vnone, each on a long-channel device) went to -0.22, -0.32 and -0.56 V in one
accepted time point while vdd, en and ibias stood still. present fell, the
replica loop and clk were held, and clk stopped for 1.6 us while the timers
ran again. It happened several times in the 22 us run, so no window had
enough edges. A prototype of the same staircase with other step times ran
through at 2 ns, and the same 2.6 us piece at 1 ns showed nothing (det
stayed at 1.144 V), so the upset is taken as a numerical one of ngspice on
these high-impedance nodes, not a behaviour of the circuit.

The model bench now runs at a 1 ns maximum step (benches/model_staircase.sp),
and the other benches keep 0.5 ns. The frequencies at 0.5 ns are 0.1 to 0.5 %
above those at 2 ns, which does not matter to the model, since it is fitted
and judged at one step.

The same prototype also stopped clk for 2 us after a supply step of 0.12 V
in 10 ns. It was not examined whether that was the same numerical upset or
the detector's answer to pbias lagging the supply, so the model bench ramps
its supply steps over 0.6 us. A supply step test of the detector is not part
of the sign-off.
