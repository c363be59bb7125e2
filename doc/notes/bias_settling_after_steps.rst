Bias lines still settling after a supply step or a start
========================================================

With the bias filter of the second drawn design, the tails' lines
(pbias_line, pbias_t_line) followed the input diodes' nodes through two
5.3 MOhm rhigh resistors into MIM capacitors held against vdd, with a time
constant of about 10 us. The diodes' node was the ibias pin itself, which
carries the PMU's 1 pF to vss. A supply step therefore left the diodes'
node behind for about 0.1 us, the charge that the lagging pin pushed through
the resistors moved both lines, and the filter then held that error for
tens of microseconds. After one step of 1.20 to 1.08 V at typical the clk
period was 121.7 ns before, 129.6 ns at its peak, 125.0 ns 3 us later and
122.0 ns only after 58 us. The bypass of the filter opened when clk was
released, so the clock also started on lines that had not settled: 4 us
after the 5 us supply ramp the clock still ran 13 to 30 % slow against a
run started from its DC operating point at the same corner and controls.

Why the benches missed it
-------------------------

supply_step judged every period against the mean of the last four periods
of its own 2.5 us segment, and the startup count took its settled period
from the last ten cycles of the same run. Both references were themselves
still drifting with the filter, so supply_step_pct printed 3.45 % at
typical where the deviation from the DC-started period was 5.9 %, and the
start-up count called cycles settled that were 19 % slow.

Fix
---

Every transient figure is now judged against a DC-started run made by the
same deck at the same corner, supply and controls. supply_step runs its
own references at the three supplies of its sequence, startup at vtune 0.3
and 0.65 V, and restart at 0.65 V. The own rows startup_settling and
restart_settling hold every clk period after the start-up count, over at
least 4 us, within 2 % of the DC-started period, for the en edge, the
supply ramp and the return of ibias after 3 us without it. The supply-step
rows run at -40 and 105 C at every process corner.

The filter is gone. The pin now reaches the diodes only through a
common-gate NMOS (bias_input), so the pin's capacitance no longer sits on
the diodes' node and the lines are the diodes' nodes themselves, settling in
the diodes' own time. The note on the ibias pin's common-gate stage gives
the figures of both bias paths. On the startup bench at typical the worst
clk period after the count is now within 1.14 % of the DC-started period
(startup_settling), and on the restart bench within 0.91 % after ibias
returns (restart_settling), from one ``signoff sim`` run of each bench on
schematic blocks with the extracted core.
