Start-up and restart at ff, -40 C, 1.32 V
=========================================

At the fast_cold crossing (ff, -40 C, 1.32 V) two cases of the start-up
benches fail, from ``make crossings`` run with the common-gate pin stage
and before the power-down signal and the pin stage's vref comparator were
added (schematic blocks with the extracted core).

- On the 5 us supply ramp with en high at vtune 0.65 V, the first clk
  pulse after the release is 13.7 ns long, at 5.12 us, and every later
  pulse is about 62 ns. startup_overshoot reads 67.8 % and
  startup_short_pulse 10.8 %, against at most 20 and at least 40. The en
  edge and the ramp at vtune 0.3 V start clean at the same crossing.
- After ibias is lost for 3 us and returns, clk does not start again
  within the restart bench's run, so restart_cycles and restart_settling
  have no figure there. The vref step in the same run is clean.

Neither case is traced yet. The clk_en latch is set while phase (the
clock buffer's output node) is high, and the buffer's weak hold on that
node keeps it high while clk is held; if the hold outweighs the amplifier
at this corner, phase shows no ring phase and clk_en can be set anywhere
in a ring cycle, which would give the short first pulse. This is a reading
of the circuit, not a run. Both cases stand in signoff/pending under
crossing_startup and crossing_restart, and the crossings are to be run
again with the present circuit.
