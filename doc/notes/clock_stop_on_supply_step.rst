Clock stopped on a supply step
==============================

The tails of the ring, the replica, the clock buffer and the OTA take their
gate voltage from the input diodes, whose gate-drain node is the ibias pin.
In the first drawn design the tails' gates sat on that node itself, with the
bench's 1 pF on the pin and about 1.7 pF of line, all of it referred to
vss. A vdd step of 120 mV in 10 ns therefore moved every tail's Vsg by the
whole step until the PMU's 1 uA sink or the diodes had moved the node after
it. On a step down the tails and the detector's unit in enable_control fell
below the detector's leaker, present dropped, and the enable sequence
restarted with nbias on vss. On the supply_step bench (vtune 0.65 V) one
clk period lasted 1.9 us after 1.20 to 1.08 V against 122 ns settled.

Fix
---

The diodes' node and the tails' lines are now separate. ring_core brings
out the tails' gate lines as pbias_line and pbias_t_line beside the diodes'
nodes pbias and pbias_t, and the new block bias_filter joins each pair
through a 1800 um rhigh (about 5.3 MOhm). Each line has a MIM capacitor to
vdd (30 by 30 um on pbias_line, 26 by 26 um on pbias_t_line), and the
resistor bodies sit over an n-well on vdd, so that a line moves with vdd at
a step and follows the diodes' node only with a time constant of about
10 us. The OTA, the clock buffer and the PTAT block's start trickle take
their gate from pbias_line. A transmission gate across each resistor closes
while clk_en is low, so that the lines settle with the diodes at enable and
after a lost reference. While disabled both lines are parked on vss, as the
diodes' nodes are, because their capacitors would otherwise lift them with
vdd at power-up.

The reference detector stays on the pin, where a lost ibias shows at once.
Its present signal now ignores a short dropout once clk runs: the node lost
charges from a 0.15/20 um source into a 10 by 10 um MIM capacitor and is
cleared at once, so only a loss longer than about 0.3 us restarts the
sequence. While clk is held, and with en low, lost follows at once, so the
start and disable sequences keep their timing. A step down of vdd pulls det
low for about 0.1 us, because the channel charge of the 100 um leaker
source kicks the leaker's mirror gate. Three details were met on the way:

- A 100 um source switched at lost dumped its channel charge on lost and
  lifted it most of the way in one step, so the first delay acted within
  15 ns. The source is 20 um long and lifts lost by about 0.15 V.
- The detector's pbias pull-up, switched by det, lifted the filtered line for
  microseconds after each det dip, so the detector and its pull-up stay on
  the pin rather than the line.
- With the pull-up switched by present instead, the detector held det high
  with ibias absent and clk ran (clk_noref_v 1.21 V, noref_supply_ua
  5.3 uA at typical).

Results
-------

Each figure below is from one ``signoff sim`` run of the supply_step bench
(schematic blocks with the extracted core, vtune 0.65 V), at typical unless
a corner is named.

.. list-table::
   :header-rows: 1

   * - Design
     - supply_step_pct
     - supply_ripple_pct
   * - first drawn design
     - 1441.3
     - 12.95
   * - rhigh 680 um, MIM to vdd, bypass, detector and pull-up on the line
     - 1432.3 (clk stopped)
     - 10.53
   * - loss delay with its switch at vdd, pull-up switched by present
     - 57.0
     - 8.32
   * - rhigh 1800 um, MIM 40 and 36 um, resistor bodies over a well on vdd
     - 60.8
     - 8.87
   * - detector and pull-up on the pin, loss at once while clk is held, MIM
       30 and 26 um
     - 59.8 (110.6 at slow_cold)
     - 9.04 (12.3 at slow_cold)
   * - the same with the output stage of bias_ota on current units (kept,
       last CI run)
     - 3.45 (4.38 at slow_cold, 2.51 at fast_hot)
     - 1.43 (1.50 at slow_cold, 0.84 at fast_hot)

With the lines filtered the clock no longer stopped, but the first period
after 1.20 to 1.08 V was still 60 % long. At the step vrep fell from 0.30 to
0.21 V, because the amplifier output followed vdd through the old PMOS
output stage and the Miller capacitor carried that into vrep, and nbias then
sagged from 0.646 to 0.546 V for about 0.8 us. The output stage now drives
nbias from current units on the filtered lines less an NMOS whose gate, the
amplifier output, is referred to vss (see the note on the loop at the
crossings), so a step moves neither, and the rows are met at every corner.
The line follows about 94 % of a step (9 mV of 120 mV), which is worth about
1 % of period.

The crossings run (``make crossings``) shows the fix is not yet complete at
ff, -40 C. There, after 1.32 to 1.20 V, one clk period lasts 1.15 us against
126 ns settled. The length points at a restart of the enable sequence, so
the detector's dip probably outlasts the loss delay there, whose source is
strongest at that corner; this was not traced. At ss, -40 C the step figure is 5.3 %
(6.5 % with passives bcs). These cases are listed in signoff/pending.

Reference absent
----------------

The lines' capacitors also slow the charging of the pin at enable when
ibias is absent, since the pin and both lines start on vss and charge
through the input diodes while every tail conducts below threshold. The
detector then reads a reference for about 1 us, and at fast_hot that
outlasts the loop timer, so run closes and the output stage's PTAT units
drive nbias and the ring. noref_supply_ua (at most 1.0 uA) rose from
0.79 uA to 5.67 uA at fast_hot (1.11 uA at typical) in the last CI run and is listed in
signoff/pending with the attempts made on it. A pull-up on the PTAT line
while present is low helped (0.98 uA at fast_hot with the stronger pbias
pull-up below) but left the loop, sweep, supply and model benches without an
operating point once the output stage took PTAT units, so it was removed.
The detector's pbias pull-up stays at 0.15/30 um. One five times stronger
beat the ibias sink at slow_cold after a step from 1.32 to 1.20 V, where det
stayed low and clk stopped for good, because the detector's unit only sees
the sink's current less the pull-up's. The pull-up must stay below about a
quarter of ibias at every corner.

The startup bench at typical with the filtered lines and the old output
stage gave 17.16 cycles, startup_overshoot 5.7 % and startup_short_pulse
47.0 %, against 16.9 cycles, 0.5 % and 49.5 % before, because the lines'
capacitors slow the bias settling at enable. The unit array of the drawn
core is 1.8 um wider for the two diode buses, and ``signoff run`` on the
core configuration passes (DRC, LVS, the layout fault and the sweep rows),
with no violation from the own rule script.
