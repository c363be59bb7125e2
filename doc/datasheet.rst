RobustRingClock datasheet
=========================

RobustRingClock is an 8 MHz clock oscillator for the switching controller of
a power-management chip. It runs from the always-on 1.2 V rail in IHP SG13G2
with sg13_lv devices and draws about 15 uA. Four MOS current-mode logic delay
cells form a differential ring whose outputs swing between ground and about
0.3 V. A replica-bias loop holds that swing at the vref input, and
inversion-mode PMOS varactors on every cell output tune the frequency with
vtune. A differential-to-single-ended amplifier and an inverter make the CMOS
clock, which is held low until the bias lines and the ring have settled.

.. code-block:: text

    ibias ──► bias_input (common-gate nmos, gate from vref, off below 0.15 V of vref) ──► input diodes ──pbias──► every tail
                                          input diodes ──► bias_ptat ──pbias_t (PTAT)──► every tail
                              (both lines held against vdd by MIM capacitors)
    vref ───► bias_ota ◄── vrep ── replica_cell
                 └─► output stage ──nbias──► loads of every delay cell and of the replica
    vtune, vb ──► I-MOS varactors on every cell output
    ┌──► delay_cell 1 ─► delay_cell 2 ─► delay_cell 3 ─► delay_cell 4 ──┐
    └──────────────────────── crossed (one inversion) ◄─────────────────┤
                                                       clock_buffer ◄───┘──► clk
    en ──► enable_control (en latch, reference-present detector, hold timers, clk_en latch, power-down once clk_en has fallen) ──► every block

The ring core (ring_core: the four delay cells, the replica, the current
units, the supply switch and the decoupling capacitors on vtune and vb) is
drawn in Magic and simulated from its extracted netlist with wiring
capacitance. bias_input, bias_ptat, bias_ota, clock_buffer and
enable_control are schematics with junction areas and estimated wire loads. Every figure below
says which of these it comes from.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Nominal
     - Notes
   * - vdd, vss
     - supply
     - 1.20 V (1.08 to 1.32 V), 0 V
     - The only supply.
   * - en
     - input
     - CMOS, active high
     - Asynchronous. A fall is latched only while clk is low, clk_en then
       clears in that low phase, and ring, clock buffer and bias blocks
       power down only after clk_en has fallen, so a high phase always
       finishes and no edge is cut.
   * - ibias
     - input
     - 1.0 uA sunk by the PMU
     - Reaches the input diodes through a common-gate NMOS (bias_input),
       which holds the pin near 0.35 V (0.35 to 0.39 V over the corners),
       so the pin's capacitance stays off the tails' lines and a supply step
       moves no tail's Vsg beyond a few mV. The sink must hold its current
       down to about 0.3 V. The benches use 1 pF on the pin, and one case
       2 pF, which adds about 0.6 points to the supply-step figure. No
       supply step restarts the enable sequence with up to 4 pF at ff,
       -40 C, the largest case run. The supply-step rows are met with 1 pF
       at 105 C and missed at -40 C (listed as open). Falls to vss while en
       is low.
   * - vref
     - input
     - 0.30 V
     - Swing reference, which also sets the ibias pin's level. It draws no
       DC current.
   * - vtune
     - input
     - 0.30 to 1.00 V, nominal 0.65 V
     - Frequency falls as vtune rises.
   * - vb
     - input
     - 1.00 V
     - Varactor well. It must not sit more than 0.3 V below vtune.
   * - clk
     - output
     - CMOS, 8 MHz
     - Low while en is low, while ibias is absent or vref is below about
       0.15 V, and after enable until bias and ring have settled. It starts
       and stops only in a low phase. The hold after enable and after a
       restart is timed by two timers (0.51 to 0.84 us and 0.70 to 1.14 us,
       fast_hot to slow_cold), which is why the startup row is missed at
       slow_cold after an en edge or a 5 us supply ramp, and at every corner
       after a 10 ns supply ramp with en tied high (listed).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Nominal
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.20 V
   * - Temperature
     - -40 to 105 C
     - 27 C
   * - vtune
     - 0.30 to 1.00 V
     - 0.65 V
   * - vb
     - held
     - 1.00 V
   * - vref
     - held
     - 0.30 V
   * - ibias
     - held
     - 1.0 uA

The start-up figures hold for an en edge with the supply settled and for a
5 us supply ramp with en tied high; a faster ramp lengthens the count.

Every figure is untrimmed. The testbenches drive ibias from a cascoded kit
NMOS sink with 1 pF on the pin, vref, vtune and vb through 10 kOhm, and en
with 1 ns edges through 1 kOhm. clk is loaded with an sg13g2_buf_2 input and
10 fF of wire.

The sign-off corners are listed below. Where a row is run at several controls
or supplies, the worst figure is given.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - vdd
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 105 C
     - bcs

Results
-------

Every row of the specification and every own row of the sign-off
configurations is listed below. signoff/robustringclock.toml simulates the
schematic blocks with the extracted ring core, and signoff/ring_core.toml
judges the tuning rows on the extracted core alone. The model rows are made
by the model bench, which compares the Verilog-A model with the transistors.
The same bench measures how far vb moves the frequency on the transistors
(vb_tuning).

.. datasheet-table begin

The tables below are generated by ``make datasheet-table``
(scripts/datasheet_table.tcl) from the values that one CI run of ``make
test`` wrote (commit d9c986b, signoff 1.6c, verdicts robustringclock FAIL,
ring_core PASS), and from signoff/pending. Typical is the worst figure at
the typical corner, or the spread of the samples for a mismatch row. Worst
is the worst figure over every corner, sample and operating point, with
where it was found.

.. list-table:: Rows of signoff/robustringclock.toml
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Source
     - Status
   * - ``tune_low`` Vtune sweep 0.3 to 1.0 V reaches 7.0 MHz
     - at most 7.0 MHz
     - 5.196
     - 5.601 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``tune_high`` Vtune sweep 0.3 to 1.0 V reaches 9.0 MHz
     - at least 9.0 MHz
     - 10.09
     - 10.09 (typical)
     - schematic blocks, ring_core extracted
     - met
   * - ``supply_pushing`` frequency change from 1.08 to 1.32 V at fixed controls
     - at most 3.0 %
     - 0.8038
     - 1.019 (slow_cold)
     - schematic blocks, ring_core extracted
     - met
   * - ``temperature_span`` frequency span from -40 to 105 C at fixed controls, typical process
     - at most 10.0 %
     - 18.50
     - 18.50 (typical)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending
   * - ``power`` total power at 8 MHz, typical corner
     - at most 36.0 uW
     - 18.72
     - 18.72 (typical)
     - schematic blocks, ring_core extracted
     - met
   * - ``power_stretch`` total power at 8 MHz, stretch
     - at most 20.0 uW
     - 18.72
     - 18.72 (typical)
     - schematic blocks, ring_core extracted
     - met (stretch)
   * - ``frequency`` whole circuit oscillates inside the band at nominal controls, typical corner
     - 7.0 to 9.0 MHz
     - 8.195
     - 8.195 (typical)
     - schematic blocks, ring_core extracted
     - met
   * - ``clock_swing`` whole circuit makes a rail-to-rail CMOS clock, share of vdd, every corner
     - at least 90.0 %
     - 100.1
     - 100.0 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``duty`` output duty cycle, every corner
     - 45.0 to 55.0 %
     - 49.79
     - 49.17 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``duty_mismatch`` output duty cycle under mismatch, 20 samples
     - 45.0 to 55.0 %
     - none
     - none
     - none
     - no figure in this run: 45 to 55 %; 19 of 20 mismatch samples at typical give 46.33 to 53.66 % over vtune 0.3, 0.65 and 1.0 V (clock bench, schematic blocks with the extracted core), but sample 12 finds no enabled operating point: gmin and source stepping and the transient operating point fail, with nan in every node, so the row has no figure and is not met. The failing samples move with the levels at which the enabled state holds the ring's outputs: held at 0 and 0.3 V, samples 6 and 7 failed; at 0.05 and 0.28 V (kept) sample 12 (sample 8 with the earlier pin stage); at 0.03 and 0.3 V samples 12 and 17; at 0.04 and 0.29 V samples 8 and 17; at 0.05 and 0.3 V sample 17; at 0.03 and 0.27 V samples 12 and 17. More iterations (itl1 and itl6 of 500), 50 gmin and source steps, and gmin of 1e-11 each left samples 12 and 17 without an operating point. Nodesets of the tails' lines set from the corner's vdd parameter stopped the operating point of decks that alter the supply and were dropped. The cause of the nan is not traced yet; the pin stage's follower and start source and the vref comparator in bias_input came with it
   * - ``startup`` full swing within this many cycles of enable, every corner
     - at most 20.0 cycles
     - 19.80
     - 32.85 (slow_cold)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending
   * - ``phase_margin`` replica-loop phase margin, every corner
     - at least 55.0 deg
     - 70.72
     - 70.72 (typical)
     - schematic blocks, ring_core extracted
     - met
   * - ``model_agreement`` model frequency against transistors over Vtune, every corner
     - at most 3.0 %
     - 1.293
     - 1.293 (typical)
     - model against schematic blocks, ring_core extracted
     - met
   * - ``kvco_ratio`` largest over smallest tuning gain across Vtune, stretch
     - at most 2.0
     - 2007
     - 2007 (typical)
     - model, fitted to schematic blocks, ring_core extracted
     - missed (stretch)
   * - ``area`` drawn core area, reported
     - reported
     - 2826
     - 2826
     - drawn layout
     - reported
   * - ``replica_regulation`` replica level held at vref within 10 mV, -40 and 105 C, 1.08 and 1.32 V
     - 0.29 to 0.31 V
     - 0.2967
     - 0.2965 (fast_hot temp=105 vdd=1.08)
     - schematic blocks, ring_core extracted
     - met
   * - ``amplifier_headroom`` least of the replica amplifier's output from either end of its range, and of nbias from the highest that the output stage reaches, both from a copy of the amplifier with its input 50 mV off vref either way, -40 and 105 C, 1.08 and 1.32 V
     - at least 0.1 V
     - 0.1375
     - 0.1120 (slow_cold temp=105 vdd=1.08)
     - schematic blocks, ring_core extracted
     - met
   * - ``reference_sink_impedance`` output impedance of the bench's cascoded ibias sink at 1 uA
     - at least 100.0 MOhm
     - 2042
     - 794.8 (fast_hot)
     - bench part (schematic)
     - met
   * - ``vb_tuning`` frequency moved by vb from 0.9 to 1.1 V at vtune 0.65 V, share of the frequency at 1.0 V
     - at least 2.0 %
     - 9.910
     - 6.558 (slow_cold)
     - schematic blocks, ring_core extracted, model bench
     - met
   * - ``model_pushing`` model's supply pushing from the fitted law less the transistors' settled pushing, 1.08 to 1.32 V at vtune 0.65 V, in points of the frequency at 1.20 V
     - -0.5 to 0.5 %
     - 0.000
     - 0.000 (typical)
     - schematic blocks, ring_core extracted, model bench
     - met
   * - ``startup_overshoot`` fastest clk cycle after enable, supply ramp or every en-fall position
     - at most 20.0 %
     - 0.7490
     - 3.017 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``startup_short_pulse`` shortest clk high pulse after enable, supply ramp or every en-fall position
     - at least 40.0 %
     - 49.36
     - 47.56 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``startup_settling`` largest deviation of any clk period from the period of the bench's DC-started run at the same vtune, from the end of the start-up count to at least 4 us after it, at the en edge and on the 5 us supply ramp, vtune 0.3 and 0.65 V
     - at most 2.0 %
     - 1.141
     - 1.409 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``restart_cycles`` full swing within this many cycles of the return of ibias after 3 us off, counted as the startup row counts from enable, in periods of the bench's DC-started run
     - at most 20.0 cycles
     - 21.89
     - 29.95 (slow_cold)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending
   * - ``restart_settling`` largest deviation of any clk period from the period of the bench's DC-started run, from the end of the count after the return of ibias to at least 4 us after it
     - at most 2.0 %
     - 0.9210
     - 1.160 (slow_cold)
     - schematic blocks, ring_core extracted
     - met
   * - ``restart_overshoot`` fastest clk cycle through ibias lost for 3 us and back and through vref stepped to 0 V while clk runs, above the frequency of the bench's DC-started run
     - at most 20.0 %
     - 0.3860
     - 1.328 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``restart_short_pulse`` shortest clk high pulse through ibias lost for 3 us and back and through vref stepped to 0 V while clk runs, share of the period of the bench's DC-started run
     - at least 40.0 %
     - 49.59
     - 48.45 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``supply_step_pct`` largest deviation of one clk period from the period of the bench's DC-started run at the new supply, after 120 mV steps in 10 ns down and up at both ends of 1.08 to 1.32 V, vtune 0.65 V, -40 and 105 C
     - at most 5.0 %
     - none
     - none
     - none
     - no figure in this run: In the last CI run 6.49 % at typical and 6.00 % at slow_cold at -40 C, 2.86, 3.61 and 2.61 % at 105 C; fast_hot at -40 C gave no figure, because its enabled operating point failed (gmin and source stepping and the transient operating point), first seen after the nodesets of the tails' lines were dropped and the power-down and vref comparator were added; not traced yet. at most 5 %; with the pin behind a common-gate stage and the lines as the input diodes' nodes (2 pF MIM on pbias, 0.5 pF on pbias_t), 6.30 % at typical, 6.04 % at slow_cold and 6.38 % at fast_hot, all at -40 C, against the DC-started period at the new supply (supply_step bench, schematic blocks with the extracted core); 2.81, 3.65 and 2.62 % at 105 C. About 50 fF of pbias and 25 fF of pbias_t go to nodes referred to vss, mostly the coupling to the pairs' common sources in the drawn core, and at -40 C the tails' current follows a mV of line error most steeply. Attempts, worst figure each: filtered lines 1057 % at typical, -40 C (a restart); common-gate stage with its gate from a pbias unit on a resistor, the bias rang after a step; gate from a PTAT unit with the PTAT start capacitor on present 38 % (27 C); start capacitor removed 8.6 % (27 C); inter-block lines under a vdd shield 6.3 % (27 C); 1 and 2 pF on both lines 4.7 and 4.0 % (27 C), but after a supply ramp with en high the clock did not start; gate from a vref follower, 2 pF on pbias only, 11.2 % (-40 C); detector pull-up switched by present 7.3 % (-40 C); 0.5 pF on pbias_t (kept) 6.30 % (-40 C); 1 pF on pbias_t 5.76 % (-40 C) but 25.4 start-up cycles and 5.4 % of settling error at typical. The remaining term is the lines' capacitance to vss in the drawn core, to be shielded when the core is redrawn
   * - ``supply_ripple_pct`` largest deviation of one clk period from the period of the bench's DC-started run at 1.20 V, under 50 mV peak to peak at 1 MHz around 1.20 V, vtune 0.65 V, -40 and 105 C
     - at most 2.0 %
     - none
     - none
     - none
     - no figure in this run: at most 2 %; met at every corner where it was measured in the last CI run (1.70 % at typical and 1.66 % at slow_cold at -40 C, 0.81 to 0.93 % at 105 C, supply_step bench, schematic blocks with the extracted core), but at fast_hot with -40 C the bench's enabled operating point failed, so the row has no figure there and is not met; the cause is that of the supply_step_pct row at the same point, not traced yet
   * - ``supply_step_pin_2pf`` largest deviation of one clk period from the period of the bench's DC-started run at the new supply, after the supply_step_pct steps with 2 pF instead of 1 pF on the ibias pin, vtune 0.65 V
     - at most 5.0 %
     - 5.403
     - 5.403 (typical pin_pf=2 vdd=1.2)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending
   * - ``disabled_ua`` supply current with en low, branches' leakage only
     - at most 0.5 uA
     - 0.01381
     - 0.1993 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``clk_noref_v`` highest clk with en high and ibias absent or vref at 0 V from the en edge, and from 0.5 us after a step of vref from 0.3 to 0 V in 10 ns while clk runs to the end of the run, worst of the three
     - at most 0.1 V
     - 0.0001000
     - 0.0002000 (fast_hot)
     - schematic blocks, ring_core extracted
     - met
   * - ``gain_margin`` replica-loop gain margin, from the largest loop gain at or beyond the -180 degree crossing, -40 and 105 C, 1.08 and 1.32 V
     - at least 10.0 dB
     - 15.62
     - 13.26 (slow_cold temp=-40 vdd=1.08)
     - schematic blocks, ring_core extracted
     - met
   * - ``phase_margin_crossings`` replica-loop phase margin, -40 and 105 C, 1.08 and 1.32 V
     - at least 55.0 deg
     - 75.87
     - 62.40 (fast_hot temp=-40 vdd=1.32)
     - schematic blocks, ring_core extracted
     - met
   * - ``noref_supply_ua`` supply current with en high and ibias absent
     - at most 1.0 uA
     - 1.364
     - 1.846 (fast_hot)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending
   * - ``novref_supply_ua`` supply current with en high, ibias present and vref at 0 V
     - at most 1.0 uA
     - 0.4370
     - 1.072 (fast_hot)
     - schematic blocks, ring_core extracted
     - missed, listed in signoff/pending

.. list-table:: Rows of signoff/ring_core.toml
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Source
     - Status
   * - ``tune_low`` Vtune sweep 0.3 to 1.0 V reaches 7.0 MHz, ring core extracted, every other block as transistors
     - at most 7.0 MHz
     - 5.196
     - 5.601 (fast_hot)
     - extracted layout
     - met
   * - ``tune_high`` Vtune sweep 0.3 to 1.0 V reaches 9.0 MHz, ring core extracted, every other block as transistors
     - at least 9.0 MHz
     - 10.09
     - 10.09 (typical)
     - extracted layout
     - met

.. datasheet-table end

Frequency
---------

The frequency falls as vtune rises, because the varactors' capacitance grows
as their channel inverts. The curves below come from ``make sweep-vtune``,
``make sweep-supply`` and ``make sweep-temperature`` (schematic blocks with
the extracted ring core, outside CI). Points that gave no figure are counted
in each plot's title. Every point of the sweeps has a figure. The sweeps
were run before the replica loop's output stage was rebuilt and before the
ibias pin was put behind its common-gate stage, and were not run again
since.

.. figure:: plots/frequency_vtune.png

   Frequency against vtune at the three corners. The dashed lines mark the
   7.0 and 9.0 MHz band that the sweep must cover.

.. figure:: plots/frequency_supply.png

   Frequency against supply at each corner's process and temperature, with
   vtune at its nominal 0.65 V.

.. figure:: plots/frequency_temperature.png

   Frequency against temperature at each corner's process and supply, with
   vtune at 0.3, 0.65 and 1.0 V. The temperature_span row is judged on the
   typical curves.

Start-up and power-down
-----------------------

While en is low, every branch is off and clk is low. After en rises, the bias
lines settle first, and the ring runs while clk is held low. clk is released
in a low phase once the clock timer has run out, so its first pulse is a
whole one. In the CI run of the table above, the first rising edge of clk
came 1.59 us after the en edge at typical (vtune 0.3 V), 2.12 us at slow_cold
and 1.32 us at fast_hot (start-up bench, schematic blocks with the extracted
ring core). The startup row counts these held cycles as well.

.. figure:: plots/startup.png

   Start-up at typical with vtune 0.3 V: en and clk above, the outputs of
   the ring's last stage below. After en rises, the ring's outputs are pulled
   to the supply until the replica loop has raised nbias, and they then swing
   for about 0.6 us before clk is released. From the start-up bench of the
   CI run of the table above, drawn by ``make plots`` (schematic blocks
   with the extracted ring core).

en is asynchronous. A fall of en during a high phase of clk lets that phase
finish before clk is held low. In the start-up bench, en fell 10 ns after a
rising edge of clk, and clk fell 61 ns after that edge at typical, which is
half of the 122 ns period. The supply current with en low and the behaviour
with a reference missing are own rows of the table (disabled_ua, clk_noref_v
and noref_supply_ua).

Replica loop
------------

The replica loop's gain is measured by double injection at nbias, with the
loads of every delay cell and of the replica and the ring's gate load as in
operation. The ring sits at its balanced operating point during this
measurement. Its phase margin and gain margin are rows of the table.

.. figure:: plots/loop_gain.png

   Magnitude and phase of the replica loop's gain at the three corners (loop
   bench, schematic blocks with the extracted ring core, run by ``make
   plots``).

Duty cycle
----------

The duty cycle is judged at every corner and over 20 mismatch samples in CI.
``make duty-spread`` runs 200 mismatch samples at typical outside CI.

.. figure:: plots/duty_histogram.png

   clk duty over the mismatch samples of ``make duty-spread`` at typical,
   vtune 0.65 V (schematic blocks with the extracted ring core). The dashed
   lines mark the 45 and 55 % limits.

Current budget
--------------

The current of each block at typical was measured by the current_budget
testbench (``make current-budget``), which wires the blocks as the top level
does, with a 0 V source in each block's supply. Each current is averaged over
ten whole clk cycles after 0.8 us of settling, at vtune 0.65 V, where the
oscillator ran at 8.19 MHz. The load buffer on clk is not counted. The blocks
are schematics and the ring core is extracted.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
   * - enable_control
     - 0.59
   * - bias_input (the pin stage's follower and its pbias unit)
     - 0.26
   * - bias_ptat
     - 0.28
   * - bias_ota
     - 2.73
   * - ring_core (with the 1.0 uA reference through its input diodes)
     - 8.04
   * - clock_buffer
     - 3.66
   * - Total
     - 15.55 (18.66 uW)

The power row is judged by the power bench at vtune trimmed for 8.0 MHz.

Area
----

The drawn ring core is placed in a bounding box of 2826 um2 (the area row of
the table). The other blocks are schematics and have no drawn area yet.

.. image:: ring_core_layout.png

The picture is drawn by ``make layout-png`` and leaves out Via4 and
everything above it, because the decoupling capacitors cover most of the
ring.

Jitter and frequency noise
--------------------------

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so every figure of this section is an estimate from .noise
analyses at the balanced operating point, on schematic blocks with the
extracted core. None of them is a simulation of the running oscillator's
noise.

The figures are made by benches/delay_noise.sp, run by ``make jitter`` at
typical, slow_cold and fast_hot (``signoff sim scripts/jitter.toml
delay_noise`` at each corner), outside CI. scripts/jitter.tcl computes them
from the figures that the deck prints and the noise spectra that it writes.
The deck holds the whole bias path as the top level wires it: the bench's
ibias sink with its 1 pF pin capacitance, bias_input, enable_control,
bias_ptat, bias_ota, the extracted ring core and the clock buffer with its
clk load as the last stage's load, with the top level's wire loads. As in the
loop bench, phase is tied to vdd and the amplifier runs from en, so that the
operating point needs no timer state. Every run is at vtune 0.65 V.

Period jitter
~~~~~~~~~~~~~

The period jitter comes from the white noise of the delay cells at their
crossings. The deck holds two copies of the schematic delay cell, one of each
size (stages 1 and 3 have the wide varactors, stages 2 and 4 the long ones).
Each copy takes the core's switched supply and its three bias lines through
unity-gain controlled sources, so it sees their noise without loading them.
Its inputs are held at the ring's balanced level by a noiseless source, so
the noise of the stage before is counted in that stage's own transition. Its
outputs carry the varactors, the next stage's pair of the other size and
20 fF of wire (the drawn core has 17.9 to 22.6 fF on each ring node).

The steps are:

#. .noise of the copy's differential output at its balanced point, integrated
   from 100 kHz to 10 GHz, gives the rms noise voltage sigma_v of each size.
   The output's noise falls off above about 10 MHz, and noise below 100 kHz,
   which is mostly flicker noise, moves the frequency over many periods
   rather than lengthening one.
#. A transient of the running ring gives the slew S_k of each stage's
   differential output at its zero crossings, averaged over eight rising and
   eight falling crossings after 1 us. The ring is started by a 20 fC kick
   across the last stage.
#. Each transition moves by sigma_t,k = sigma_v / S_k. A period holds eight
   transitions, a rising and a falling one of each stage, so the period
   jitter is

   .. code-block:: text

      sigma_T = sqrt(2 (sigma_t,1^2 + sigma_t,2^2 + sigma_t,3^2 + sigma_t,4^2))

This is the method of J. A. McNeill, "Jitter in ring oscillators" (IEEE
Journal of Solid-State Circuits, 1997), and of A. Hajimiri, S. Limotyrakis and
T. H. Lee, "Jitter and phase noise in ring oscillators" (IEEE Journal of
Solid-State Circuits, 1999). "Design of power-efficient CMOS based oscillator
circuit with varactor tuning control", whose ring this design carries to
8 MHz, reports the phase noise of its gigahertz ring in its section 3 (Results
and discussions, Table 5) and gives no jitter figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_v (uV rms)
     - Slew (V/us)
     - Ring (MHz)
     - sigma_t (ps rms)
     - sigma_T (ps rms)
     - sigma_T / T (ppm)
   * - typical
     - 545, 591
     - 11.1, 10.9, 12.3, 8.7
     - 8.19
     - 55
     - 154
     - 1260
   * - slow_cold
     - 503, 585
     - 10.6, 13.0, 11.8, 9.6
     - 9.75
     - 49
     - 140
     - 1370
   * - fast_hot
     - 540, 554
     - 10.6, 9.9, 11.6, 8.4
     - 7.35
     - 55
     - 157
     - 1150

sigma_v is given for the wide and the long cell, the slews for stages 1 to
4, and sigma_t is the rms over the four stages. The ring's frequency is that
of the transient in the same deck. The output's noise density is about
280 nV/sqrt(Hz) at 100 kHz and 170 nV/sqrt(Hz) at 1 MHz, where it has reached
its thermal floor, so the flicker noise near the lower end of the integration
adds little.

Frequency noise of the bias path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The frequency is set by the tails' current and by nbias, which the replica
loop moves to hold the swing at vref. Noise on either moves the frequency
over many periods. The deck gives it in three steps.

#. One transient of the running ring raises the reference by 3 % (30 nA more
   sink current) at 2.4 us and vref by 3 % (9 mV) at 5.3 us. The frequency,
   the mean nbias and the mean tail current are taken over eight cycles in
   three windows, the nominal one from 1.0 us and the others 1.5 us after
   each step. vref moves nbias alone, so its step gives the frequency's slope
   against nbias, a_n. The ibias step moves the tails and, through the
   replica, nbias, and the part of its frequency change that nbias does not
   explain gives the slope against the tails' current at fixed nbias, a_I.
   Both are measured at each corner, not taken from the first-order law.
#. A copy of one cell's tail, three constant and three PTAT units, takes the
   lines and the switched supply through unity-gain sources, and its drain is
   held at the tails' common-source level through a current sense. Its noise
   is one cell's tail current noise, the part common to every cell from the
   reference path (sink, bias_input, the input diodes and bias_ptat) and the
   part of its own units.
#. .noise of the fractional frequency deviation y = a_n v(nbias) +
   a_I i_tail / I_tail from 10 Hz to 1 MHz, with every device's part, sums
   the paths with their correlation. The reference path moves both the tails
   and, through the replica, nbias. The replica loop (vref's 10 kOhm source,
   the amplifier, its output stage and the replica) moves nbias alone. The
   copy's own units count a quarter in power, since the four cells' own
   units are independent. The script checks that the devices' parts add up
   to the total that ngspice gives.

The frequency noise is f0 sqrt(S_y), and the phase noise is
L(f) = 10 log10(f0^2 S_y / (2 f^2)) in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias +3 %: frequency, tail current, nbias
     - vref +3 %: frequency, nbias
     - a_n (1/V)
     - a_I
     - Tail current noise at 10 kHz, common and own (pA/sqrt(Hz))
   * - typical
     - +1.21 %, +1.57 %, +4.2 mV
     - -0.74 %, -2.9 mV
     - 2.54
     - 0.09
     - 2.58, 1.25 (of 1.50 uA)
   * - slow_cold
     - +1.18 %, +1.85 %, +3.3 mV
     - -0.27 %, -0.60 mV
     - 4.53
     - -0.16
     - 2.13, 1.15 (of 1.26 uA)
   * - fast_hot
     - +1.06 %, +1.26 %, +6.6 mV
     - -1.14 %, -10.0 mV
     - 1.14
     - 0.25
     - 3.32, 1.43 (of 1.88 uA)

With the loop closed, the frequency follows the tails' current with a slope
of 0.64 to 0.84 and the swing with a slope of only -0.09 to -0.38. At fixed
nbias its slope against the tails' current is only -0.16 to 0.25, so each
cell's own units add less than 0.3 % of the frequency noise power. At 10 kHz the ring core's
devices (the input diodes, the tails' supply switch and the replica) give
65 to 85 % of that power, the sink, bias_input and bias_ptat 15 to 30 %,
and the amplifier with vref's source resistance 0.2 to 4.2 %.

The tails' lines are the input diodes' nodes. At 10 kHz and typical, pbias
carries 143 nV/sqrt(Hz) and pbias_t 346 nV/sqrt(Hz) (129 and 292 at
slow_cold, 155 and 421 at fast_hot), where the filtered constant line of
the earlier design carried 290 nV/sqrt(Hz) at typical.

Accumulated jitter
~~~~~~~~~~~~~~~~~~

The rms time error over a span tau is taken from the frequency noise with
the usual weighting, plus the white period jitter accumulated over tau f0
periods:

.. code-block:: text

   sigma^2(tau) = integral of S_y(f) (sin(pi f tau) / (pi f))^2 df + tau f0 sigma_T^2

The integral runs over the deck's spectrum, 10 Hz to 1 MHz. It is dominated
by the flicker noise of the reference path, so it grows with the logarithm
of the lower limit. From 10 Hz, the bias path's part at typical is 4.6 ns
over 10 us and 36.4 ns over 100 us; a higher lower limit was not run.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_T (ps rms)
     - Frequency noise at 1, 10 and 100 kHz (Hz/sqrt(Hz))
     - Phase noise at 1, 10 and 100 kHz (dBc/Hz)
     - Accumulated over 10 us (ns rms)
     - Accumulated over 100 us (ns rms)
   * - typical
     - 154
     - 38.7, 14.0, 8.1
     - -31.3, -60.1, -84.9
     - 4.9
     - 36.7
   * - slow_cold
     - 140
     - 48.3, 17.2, 9.6
     - -29.3, -58.3, -83.3
     - 5.0
     - 38.5
   * - fast_hot
     - 157
     - 35.2, 12.7, 7.2
     - -32.1, -61.0, -85.8
     - 4.9
     - 37.2

The white period jitter alone would give a frequency noise of 4.4 to
6.0 Hz/sqrt(Hz) at every offset, below the bias path's at 100 kHz. It
accumulates to about 1.4 ns over 10 us and 4.4 ns over 100 us at every
corner, so the bias path sets the accumulated jitter at both spans.

The estimates rest on these assumptions:

* The noise at the crossing is the stationary noise of the balanced cell. The
  cell is near balance only around the crossing, and noise that has no time
  to build up within a transition is overstated, so the cyclostationary
  behaviour of the ring is not modelled.
* The transitions' errors are uncorrelated. The noise bandwidth of the cell
  gives a correlation time close to the stage delay, so this holds only
  roughly.
* The copies are schematic cells, whose devices carry more gate charge than
  the extracted ones. Their larger capacitance lowers sigma_v somewhat.
* The slopes a_n and a_I are taken from 3 % steps and applied up to 1 MHz,
  an eighth of f0. The loop's and the lines' own dynamics are in the .noise
  analysis, but the ring's response to nbias and to the tails is taken as
  static.
* The flicker noise of the delay cells' pairs and loads, which also moves
  the frequency, is not in the frequency noise. Nor is the noise of the
  supply or of the reference current beyond the bench's sink, or mismatch.
* The kit's poly resistors make noise in .noise (rppd in bias_ptat, rhigh in
  bias_input and bias_ota). The deck checks it with a test resistor of each
  type carrying 1 uA, whose noise at 100 kHz is compared with 4kTR. The ratio
  was 1.000 for rppd and 1.003 to 1.013 for rhigh at the three corners. The
  deck selects the Sparse solver, because KLU breaks .noise in this ngspice.

The method gives no bound on its own error, so these figures give the order
of the jitter and the frequency noise and are not guaranteed values.

Model
-----

model/robustringclock.va is a Verilog-A model for records too long for the
transistors. It integrates phase, dphi/dt = 2 pi f(vtune, vb, vdd), and
drives clk as a smooth function of that phase with no events. Its tuning law
is fitted in Tcl at each corner from a transistor staircase of vtune made by
the model bench at the same corner, and the model is then compared with the
transistors at vtune points that the fit did not use. The largest frequency
error at those points is the model_agreement row, and the ratio of the
largest to the smallest tuning gain across vtune is the kvco_ratio row of the
table. Its equations, fit, planted fault and long record are described in
doc/model.rst.

.. figure:: plots/model_spectrum.png

   Spectrum of clk from the model at typical, vtune 0.65 V, with vb held and
   with vb on a 31.25 kHz triangle of 0.1 V peak to peak (2.1 ms records of
   ``make model-record``, 200 max-hold bins). The triangle moves the
   frequency by 2.47 % each way and lowers the largest line by 8.5 dB.
