Hold device kicked the clock buffer's output above vdd
======================================================

The clock buffer holds its output node high while clk_en is low through a
weak PMOS. It was one device, 0.15 um wide and 20 um long, switched on its
own gate by clk_en. When clk_en rose, the channel charge of its 3 um2 gate
(about 20 fF) went partly onto the output node, which carries only a few fF.
In the temperature bench of the sign-off run (typical, -40 C, vtune 0.3 V)
the node rose to 1.53 V at clk_en's rise, 0.33 V above vdd, and ngspice
stopped there with its timestep too small, so the temperature_span row had
no figure at that corner. The same run with other en pin loads converged,
which showed the node only as a numerical sensitivity until its voltage
was printed.

Splitting the device into a short switch at vdd and the long device with its
gate on vss at the output removed the kick, but the long device's
conducting channel then loaded the output while clk ran and moved the duty
at typical, vtune 0.65 V, from 49.8 % to 45.4 %.

The kept form is the long device at vdd with its gate on vss, then the short
switch (0.15/0.13 um) at the output. The switch injects a negligible charge,
and while clk runs the output sees only the switch's drain. The node now
peaks at 1.187 V in the same run, and the duty at typical is 49.8 % as
before (ngspice runs of the clock and temperature benches at typical).
