The ibias pin's common-gate stage
=================================

The reference current enters through bias_input. A common-gate NMOS (xcg,
four 0.5/1 um fingers) passes the PMU's 1 uA from the pin into the input
diodes of the ring core, and its gate is vref shifted up by a PMOS source
follower, so the pin sits near vref plus the difference of two gate
voltages (0.35 V at slow_cold, 0.37 V at typical and 0.39 V at fast_hot,
operating_point bench on the schematic core). The pin's capacitance, which
belongs to the PMU and is referred to vss, therefore no longer sits on the
diodes' node. That node is the tails' line itself (pbias, and pbias_t from
bias_ptat), and it carries capacitance mostly to vdd: the tails' gates, a
2 pF MIM on pbias and 0.5 pF on pbias_t. A supply step moves the lines with
vdd, and what is left settles in the diodes' own time.

Two bias paths were compared. The filter kept in the second drawn design
joined the diodes' node, which was the pin, to the lines through 5.3 MOhm
rhigh resistors into MIM capacitors to vdd. The common-gate stage replaced
it.

.. list-table::
   :header-rows: 1

   * - Figure
     - filter (dropped)
     - common-gate stage (kept)
   * - lines' error after 1.20 to 1.08 V in 10 ns, typical
     - about 9 mV of pbias_line, settling with about 12 us
     - 2.2 mV of pbias and 3.5 mV of pbias_t at the end of the step, 3.3
       mV of pbias after 0.1 us, both within 0.3 mV after 0.4 us
   * - supply_step_pct against the DC-started period, typical
     - 1057 % at -40 C (a restart of the enable sequence), 3.72 % at 105 C
     - 6.30 % at -40 C, 2.81 % at 105 C
   * - supply_step_pct with 2 pF on the pin, typical
     - 6.01 % (27 C)
     - 5.42 % at 27 C, 6.92 % at -40 C
   * - clk periods after the start-up count, against the DC-started period,
       typical (startup_settling)
     - 5.5 to 27.6 %
     - 0.9 to 1.1 %
   * - noise of the tails' line at 10 kHz, typical
     - 290 nV/rtHz
     - 143 nV/rtHz on pbias, 346 nV/rtHz on pbias_t (``make jitter``)
   * - area of the parts
     - about 3400 um2 (two 0.5/1800 um rhigh, MIMs of 30 and 26 um)
     - about 1900 um2, mostly MIM (37, 18 and 13 um squares), which can
       sit over other circuits

The filter's figures with the DC-started references come from the benches
of this change run on the filter design (schematic blocks with the
extracted core, one ``signoff sim`` run each), its error and noise from the
design review's runs. The kept design's figures come from ``signoff sim``
runs of the supply_step and startup benches and from a transient of one
step with the lines probed, at typical, on schematic blocks with the
extracted core.

Why the parts are as they are
-----------------------------

- Each line still has about 50 fF (pbias) and 25 fF (pbias_t) to nodes
  referred to vss, mostly the coupling to the pairs' common sources in the
  drawn core and the drains and junctions of the devices on it. A step
  leaves that share of the step on the line until the diodes have moved the
  charge, about 6 ns of the whole reference for pbias. The MIM to vdd
  spreads that error over about two clk cycles. In the variant with the
  stage's gate from a PTAT unit, at typical and 27 C, the worst period
  after a step was 8.6 % off with no MIM and the lines' wire estimate to
  vss, 6.3 % once the inter-block lines were taken to run under a vdd
  shield, and 4.7 and 4.0 % with 1 and 2 pF on both lines.
- 2 pF on the PTAT line made the PTAT loop take several microseconds to
  pull the line down after a supply ramp with en high, and 1 pF still gave
  25.4 cycles and 5.4 % of settling error at typical, so pbias_t has 0.5 pF.
- The gate bias must not move on a step, since each mV it moves takes 1 fC
  a pF of the pin's charge through the diodes. A gate bias taken from a
  pbias unit on a resistor closed a positive loop through the pin's
  capacitance (the diodes' current rises while the pin charges), and the
  whole bias rang after a step. One taken from a PTAT unit needed the PTAT
  loop running before any reference reached the diodes, so after a supply
  ramp with en high the clock did not start within 9 us. The follower on
  vref needs nothing from the reference path to come up, and runs on one
  pbias unit, which a step leaves alone, plus a start current of about
  0.15 uA while no reference is present.
- bias_ptat lost its start capacitor from the present signal to its mirror
  gate, because present follows vdd and put every step on the mirror gate
  (46 mV for a 120 mV step at typical). Two pbias units drive the input
  side instead until the replica loop is released.
- The detector's pbias pull-up is switched by present instead of det. det
  dips at a step, and the pull-up then lifted every tail's gate; at -40 C
  that alone was worth 3.3 points of supply_step_pct (10.6 against 7.3 %).

The step figure is still missed at -40 C (6.30 % against at most 5) and
with 2 pF on the pin (5.42 % at 27 C). Both stand in signoff/pending with
the attempts above.

At ff, -40 C (fast_hot with its temperature at -40 C) no step restarts the
enable sequence: supply_step_pct is 6.40 % with 1 pF on the pin, 7.08 %
with 2 pF and 7.93 % with 4 pF, where a restart costs a clk period of
about 1.1 us (815 %). slow_cold with 2 pF at -40 C gives 6.61 %. These
come from ``signoff sim`` runs of the supply_step bench with its
temperature set to -40 C and the pin's capacitance set by its parameter,
on schematic blocks with the extracted core.
