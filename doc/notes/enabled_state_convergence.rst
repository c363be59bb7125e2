Enabled-state benches without an operating point
=================================================

Once the replica loop's output stage took current units on the filtered
bias lines, with their own run switch, the sweep, supply and model benches
found no operating point at slow_cold in the CI run: gmin stepping, source
stepping and the transient fallback all failed. The loop bench had met the
same fault at some cold corners earlier. A 100 GOhm shunt from every node to
ground (``.option rshunt=1e11``), a few pA a node, is now set in
benches/enabled_state.spice, which every enabled-state bench includes, as it
was in the loop bench, and each of those benches then converged at every
corner.

In the same CI run the model bench's staircase then lost its time step on
the en pin at slow_cold, where the en latch switches at a clk edge, and with
10 fF instead of 5 fF on that pin it failed at typical instead. Its largest
time step is now 0.5 ns instead of 1 ns, and the bench passes at all three
corners (model_agreement 1.27, 1.20 and 1.07 % in the last CI run).

A pull-up on the PTAT line while no reference is present, tried for the
reference-absent current, left the loop bench without an operating point at
typical in the same way and was removed (see the note on the clock stop on a
supply step).
