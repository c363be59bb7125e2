Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
a second reading of the plan and the specification added two cases (DR13 and
DR14). The first circuit was then reviewed from its netlists, sign-off logs
and waveforms, and the changed plan read once more, which gave DR15 to DR24.
Each case below was worked through at its worst corner. The last column
names the bench, row or test of this project that covers it. The drawn
design was reviewed once more after its core, model, faults, sweeps and
datasheet were built, from a clean CI run, the plots, the notes, the cells
and the layout script, with five runs of its own (an en fall swept before a
clk edge, supply steps on the whole circuit and on the current-starved ring
used today, the sweep bench on the core with the kit's pre-layout device
parasitics, and C-V runs of single varactors). That gave DR25 to DR33. The
design with the filtered bias lines was reviewed once more after it landed,
from a clean CI run, a supply step held 60 us, a ``.noise`` run of the
reference path and the clk periods of the start-up and supply-step
waveforms read against DC-started runs, which gave DR34 to DR38.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The load's conductance falls about three times from slow_cold to
       fast_hot, so nbias must span about 0.75 to 1.1 V, beyond what a
       PMOS-input OTA output can reach with its inputs at 0.3 V.
     - blocks frequency, tuning, swing, duty and supply rows
     - bias_ota drives nbias through a PMOS common-source stage into a
       diode-connected NMOS of the load's size, which reaches vdd less one
       saturation voltage.
     - loop bench (nbias_v, ota_out_v at every corner); clock_swing, duty,
       tune_low and tune_high rows at fast_hot
   * - DR2
     - A load near saturation at slow_cold raises the replica gain and drops
       the vrep pole into the loop's band, leaving 11 to 45 degrees of phase
       margin.
     - blocks phase_margin
     - A Miller capacitor from the OTA output back to vrep, with a nulling
       resistor that keeps its zero in the left half plane, sized for the
       replica gain at slow_cold (see bias_ota).
     - phase_margin row at every corner; loop bench prints ugf_khz
   * - DR3
     - A replica load of one device three times as long has a lower threshold
       than the ring load, so the ring's high level climbs past 0.3 V.
     - blocks tuning, swing and duty at slow_cold
     - replica_cell uses three ring-load devices in series, drawn alike.
     - clock bench prints ring_high_v at every corner
   * - DR4
     - The loads, the pairs and the varactor all slow the ring when hot, so
       the temperature span exceeds 10 %.
     - blocks temperature_span
     - bias_ptat adds a share of the tail current that rises with absolute
       temperature; varactor lengths are staggered between cells (0.2 um and
       0.5 um).
     - temperature_span row, run at vtune 0.3, 0.65 and 1.0 V
   * - DR5
     - In the clock buffer the pull-up passes one more mirror than the
       pull-down; a slow PMOS mirror node skews the duty cycle by 2 to 9 %.
     - blocks duty with large mirrors
     - The PMOS mirror node is kept near 8 fF, and 17 fF on the NMOS mirror
       node delays the pull-down by as much as the PMOS mirror delays the
       pull-up, so the two edges match rather than each being fast (see
       clock_buffer).
     - duty and duty_mismatch rows at vtune 0.3, 0.65 and 1.0 V
   * - DR6
     - With en low, nbias pulled to vdd drives the OTA's output-side PMOS
       backwards, about 13 uA while disabled.
     - breaks the power-down requirement
     - Every branch is switched at its source and the OTA output is isolated
       from nbias. No node is pulled to a rail through a device that can
       conduct backwards.
     - own row disabled_ua (startup bench, at most 0.5 uA) at every
       corner
   * - DR7
     - The start-up count passes a ring that never starts, counts from t = 0
       on a supply ramp, and runs only at nominal vtune.
     - blocks trust in the startup row
     - The count runs from the en edge or from vdd crossing 1.08 V to the
       first cycle after which every cycle is full swing, needs ten clean
       cycles, and runs at vtune 0.3 and 0.65 V.
     - startup row; tests/startup_cycles.test (flat line, too few clean
       cycles, ramp, late glitch)
   * - DR8
     - With en high and no reference current the clock buffer's output node
       floats and clk can sit mid-rail.
     - costs margin
     - A reference-present detector in enable_control holds clk low, and
       also gates the start of bias_ptat and bias_ota, which otherwise ran
       without a reference (see the note on bias blocks).
     - own rows clk_noref_v (at most 0.1 V) and noref_supply_ua (at most
       1.0 uA) on the startup bench at every corner
   * - DR9
     - Disconnecting ibias at the pin lets the sink pull it to 0 V, and the
       pbias gate load then overshoots at enable.
     - costs start-up margin
     - The input diode's source is switched (ring_core), not the pin, so
       pbias approaches its value from the over-driven side.
     - startup row at every corner
   * - DR10
     - nbias parked at vdd must slew about 0.9 V on several pF with 0.5 uA,
       14 to 54 cycles.
     - blocks startup
     - Bias nodes start from parked values (see bias_ota and bias_ptat), and
       the OTA has a start-up boost of four units for 1 to 2 us. The startup
       row is still missed at slow_cold (22.8 cycles, see the notes on
       start-up) and is listed in signoff/pending.
     - startup row at vtune 0.3 V at every corner
   * - DR11
     - The ring switches nearly fully, so f = k / (2 pi R C) with k above 1,
       and the first sizing missed tune_low.
     - blocks tune_low and frequency
     - k was measured from the first ring transient and the node capacitance
       resized.
     - sweep and frequency rows; k from the first circuit's operating_point
       bench (doc/operating_point.rst)
   * - DR12
     - A model bench re-running a 55-point grid takes about 14 minutes a
       corner.
     - costs the 30-minute aim
     - The model bench is one staircase transient of 22 us a corner (about
       5.3 CPU minutes), with two vb and two supply points.
     - CI wall time printed by .ci/run
   * - DR13
     - At fast_hot and 1.08 V the loads need more gate voltage than the
       output stage can give, so the replica loop rails and the frequency
       drops far more than 3 %.
     - blocks supply_pushing
     - Loads shortened to 0.15/3 um, so that nbias stays near 0.72 V at fast_hot
       and 1.08 V, and compensation sized for the higher replica gain at
       slow_cold.
     - supply bench at every corner (1.08 to 1.32 V); own rows
       replica_regulation and amplifier_headroom at both ends of
       temperature and supply at every corner (see DR30)
   * - DR14
     - Temperature compensation judged only at vtune 0.65 V, where the
       varactor term cancels; at 0.3 and 1.0 V the PTAT share
       overcompensates.
     - blocks temperature_span at the ends of the tuning range
     - The temperature bench runs at vtune 0.3, 0.65 and 1.0 V and prints the
       largest span. The first circuit gave 4.9, 5.5 and 3.7 % there at
       typical (schematic). The last CI run gives 7.1, 15.9 and 5.0 %
       (schematic blocks with the extracted core), so the ends are not
       overcompensated, but the middle is missed since the varactors were
       resized on the extracted core (DR33, listed in signoff/pending).
     - temperature_span row
   * - DR15
     - After en the clock ran 50 to 55 % above its settled frequency for
       about eight cycles at every corner, with a 40 ns runt as its first
       cycle, because pbias starts from vss and over-drives every tail and
       the replica, and the loop drove nbias to 0.97 V against 0.73 V.
     - breaks a mode (enable), blocks startup at fast_hot
     - The replica loop is held (amplifier output on its supply, nbias on
       vss) until a loop timer has run, and clk is held low until a clock
       timer has run after it. clk is released and removed by a latch that
       is transparent only while the clock buffer wants clk low. In the
       last CI run startup_overshoot is at most 1.8 % and
       startup_short_pulse at least 48.3 % at every corner, since the
       filtered bias lines and the output stage on current units took away
       the nbias overshoot after the loop's release. The startup row is
       missed at slow_cold (23.7 cycles, listed in signoff/pending).
     - own rows startup_overshoot and startup_short_pulse at every corner;
       startup row
   * - DR16
     - The replica loop had 6.0 dB of gain margin at slow_cold, with the
       phase through -180 degrees near 10 MHz.
     - costs margin
     - A zero near 2.5 MHz from the 75 um nulling resistor and the
       self-cascoded mirror's pole near 10 MHz (its 8 um lower devices) sat
       inside the Miller loop. The lower devices were shortened to 3 um and
       the resistor to 45 um, which gave 13.3 to 13.9 dB. The output stage
       on current units (DR30) took the resistor back to 75 um with a
       16 um Miller capacitor, and the last CI run gives at least 15.7,
       13.3 and 17.2 dB (typical, slow_cold, fast_hot) over -40 and 105 C
       and 1.08 and 1.32 V.
     - own row gain_margin at every corner (loop bench)
   * - DR17
     - The power-down bounds were judged by a script of the project's own,
       and 2.3 to 4.9 uA flowed with en high and no reference.
     - costs trust
     - The bounds are own rows of the sign-off configuration and the script
       is gone. Most of the current flowed backwards through the held
       amplifier's vrep input device; a switch on run now opens that path,
       the PTAT loop is held while no reference is present, and a weak
       pull-up lifts pbias to the switched supply while the ibias detector
       sees no current. What remains is bounded at 1.0 uA.
     - own rows disabled_ua, clk_noref_v and noref_supply_ua at every corner
   * - DR18
     - Duty over the 20 mismatch samples spread from 46.19 to 53.72 %, 1.2
       points from the limit on the schematic.
     - costs margin on duty_mismatch
     - Each load is now two series pairs of 0.15/3 um units in parallel,
       because the kit's width draw on a single 0.15 um unit set most of the
       ring's part of the spread. The clock buffer was kept, since every
       resizing tried widened its part (see the note on the duty spread).
       With the extracted core, 200 samples give a sigma of 1.12 points
       (ring 0.67, buffer 0.93) and the sign-off run's 20 samples 47.60 to
       51.98 %, 2.6 points inside the limits.
     - duty_mismatch row; ``make duty-spread`` (200 samples, table in
       doc/duty_spread.md)
   * - DR19
     - The startup bench's operating point converged only through
       ngspice's transient fallback, so the state at the en edge was not
       known.
     - costs trust
     - The startup bench prints the bias nodes 10 ns before en, and every
       one sits at its parked level. The other benches start from a forced
       enabled state (benches/enabled_state.spice sets clk_en and holds each
       ring stage off balance), so that the ring runs at once on settled bias
       lines, which the latches had made necessary. The startup bench still
       reaches its first operating point through the transient fallback at
       slow_cold, with every node at its parked level before en.
     - startup bench (parked levels printed before en); every other
       whole-circuit bench through its enabled-state initial conditions
   * - DR20
     - A park of nbias held while en is low needs the reference to flow,
       above the disabled bound, and applied at the en edge it meets pbias
       rising from vss.
     - blocks disabled_ua or startup_overshoot
     - No park while en is low. nbias is held on vss after en until the
       loop timer releases the loop, and the held cycles count in the
       startup row.
     - own rows disabled_ua and startup_overshoot
   * - DR21
     - A park that sits above the loads' need at some corner would hold vrep
       below vref at slow_cold.
     - blocks replica_regulation if the park stays
     - The park is vss, below the need at every corner and crossing, so the
       loop only trims upward.
     - replica_regulation row; crossings run
   * - DR22
     - The ring leaves balance at two to three times its settled frequency,
       so its first clk pulse is a runt even with exact bias.
     - breaks startup_overshoot
     - clk is held through the first ring cycles by the clock timer.
     - own row startup_short_pulse
   * - DR23
     - With vref at 0 V and ibias present, clk ran at 14.2 MHz (typical)
       with a 61 % duty, because the detector saw only ibias.
     - breaks a mode (reference absent)
     - The detector also requires vref above about 0.15 V (a ratioed PMOS
       pair), and its ibias leaker has two units, so that the charging of
       pbias at enable without a reference no longer looks like a present
       reference.
     - own row clk_noref_v (ibias absent, and vref at 0 V)
   * - DR24
     - An en fall 10 ns after a clk rising edge left a pulse of about 15 ns.
     - breaks a mode (disable)
     - en is latched while clk is high, so every block stays on until clk
       has fallen, and clk_en changes only while clk is low.
     - own row startup_short_pulse over the en fall sweep of DR27
   * - DR25
     - The extracted view on which the tuning rows pass lacks the varactors'
       gate-to-contact capacitance. With the kit's pre-layout device
       parasitics on the same netlist, tune_high is 8.37 to 8.79 MHz over the
       corners against at least 9.0.
     - blocks tune_high
     - Not fixed yet. A second extraction view with the device parasitics,
       and a tuning law with margin in both views.
     - none yet
   * - DR26
     - A supply step inside the range stopped clk. vdd 1.20 to 1.08 V in
       10 ns at vtune 0.65 V gave one clk period of 1.89 us at typical
       (122 ns settled), because pbias and pbias_t sat on capacitance to
       vss, every tail's Vsg followed the step, the detector's unit fell
       below its leaker and the enable sequence restarted.
     - breaks the product
     - The tails' lines are split from the input diodes' node by a 5.3 MOhm
       rhigh and held against vdd by MIM capacitors (bias_filter), with a
       bypass until clk is released. present ignores a dropout shorter than
       about 0.3 us once clk runs. The replica loop's output stage drives
       nbias from current units on those lines less an NMOS referred to
       vss, so a step moves neither. The last CI run gives 3.45, 4.38 and
       2.51 % of period deviation after the steps (typical, slow_cold,
       fast_hot), and 1.43, 1.50 and 0.84 % under 50 mV at 1 MHz
       (schematic blocks with the extracted core, see the note on the clock
       stop). In the crossings clk still stops for 1.15 us at ff, -40 C
       after 1.32 to 1.20 V (the enable sequence's restart, not yet
       traced there), and the step figure is 5.3 and 6.5 % at ss, -40 C (listed in
       signoff/pending).
     - own rows supply_step_pct and supply_ripple_pct at every corner
       (supply_step bench)
   * - DR27
     - The en latch is transparent while clk is low, so an en fall 2 to 5 ns
       before a rising edge powers the ring and buffer down at once and
       gives a clk pulse of 2 to 5 ns.
     - breaks a mode (disable)
     - Ring, buffer and bias blocks are powered down only once en is
       latched low and clk_en has fallen, while the detector and timers
       still follow the latched en, so clk_en clears in the next low phase
       and the pulse under way finishes.
     - own rows startup_short_pulse and startup_overshoot over an en fall
       swept over one clk period in twelve positions, 1 to 20 ns before a
       rising edge among them, at every corner (startup bench). Neither
       row sees a stretched last pulse, which the bench prints per position.
   * - DR28
     - The load array has no dummy rows, each cell's two loads sit in
       different rows, the replica's units sit in the middle row only, and
       each tail's constant and PTAT units lie in separate columns.
     - costs margin on duty and replica matching
     - Not fixed yet. Dummy rows, loads in common centroid, replica units
       around the centre, each tail's shares centred.
     - none yet
   * - DR29
     - This table claimed coverage and figures that the files no longer
       supported (DR6, DR8, DR14, DR16 and DR19).
     - costs trust
     - Those rows now name their present coverage and the last CI run's
       figures.
     - reading this table against the last CI run
   * - DR30
     - stage_headroom passed at ss, 105 C, 1.08 V (0.228 V) while the loop
       railed there (vrep 0.323 V). The NMOS run switch capped the
       amplifier output near vdd less a threshold, and the loop also railed
       at ff, -40 C, 1.32 V (vrep 0.2885 V).
     - costs trust; blocked replica_regulation at two crossings
     - The output stage is three constant and four PTAT current units into
       the load diode less an NMOS on the amplifier output, behind a
       transmission-gate run switch. amplifier_headroom replaces
       stage_headroom: the amplifier output's distance from either end of
       its range and nbias's distance below the stage's reach, from a copy
       of the amplifier driven 50 mV off vref either way. The last CI run
       gives at least 0.138, 0.112 and 0.144 V (typical, slow_cold,
       fast_hot), vrep 0.2965 to 0.2988 V, and 62.2 degrees and 13.3 dB at
       worst over the twelve points. At 1.08 V in the crossings the headroom is 0.088 V at
       slow_hot and 0.055 V at ss, 105 C with passives bcs while the loop
       still regulates (listed in signoff/pending).
     - own rows replica_regulation, amplifier_headroom, gain_margin and
       phase_margin_crossings at -40 and 105 C and at 1.08 and 1.32 V at
       every corner (loop bench)
   * - DR31
     - With vref at 0 V and ibias present the supply current is neither
       printed nor bounded.
     - costs margin on a mode (reference absent)
     - With vref below about 0.15 V a comparator in bias_input pulls the
       pin stage's gate to vss, so the reference no longer flows through
       the diodes while the clock is held (design note "Supply current
       with vref missing").
     - own row novref_supply_ua (at most 1.0 uA) on the startup bench at
       every corner
   * - DR32
     - The model's supply coefficient was fitted 0.4 us after a 0.6 us
       supply ramp, which gave 2.2 % of pushing at typical against 1.06 %
       on the transistors.
     - costs the model's truth for the supply
     - kd is fitted from five settled supply runs (1.08 to 1.32 V), each
       checked settled, and the model bench prints the model's pushing
       beside the transistors'. The last CI run gives 0.001, -0.001 and
       -0.005 points of difference (typical, slow_cold, fast_hot).
     - own row model_pushing at every corner (model bench)
   * - DR33
     - temperature_span is missed (18.8 % at typical) because the
       varactors' C-V step sits on the nominal vtune.
     - blocks temperature_span
     - Not fixed yet. Varactors on staggered thresholds, drawn and
       extracted again (listed in signoff/pending).
     - temperature_span row
   * - DR34
     - supply_step_pct judged each period against the last four periods of
       its own 2.5 us segment while the filtered lines settled with about
       10 to 14 us, so it printed 3.45 % at typical where the deviation from
       the DC-started period at the same supply was 5.9 % (6.7 % at
       slow_cold).
     - blocked a row: supply_step_pct passed while the circuit missed it
     - The supply_step bench runs its own DC-started references at the
       three supplies of its sequence and judges every period against the
       one at its segment's supply; the rows run at -40 and 105 C at every
       corner. The filter is replaced by a common-gate NMOS between the pin
       and the input diodes, so the lines are the diodes' nodes and settle
       in about 0.4 us (note on the ibias pin's common-gate stage). The
       deviation is still up to 6.3 % at -40 C (listed in signoff/pending).
     - own rows supply_step_pct and supply_ripple_pct at -40 and 105 C at
       every corner (supply_step bench)
   * - DR35
     - clk was released on lines that had not settled, and the start-up
       count took its settled period from the run's own last cycles, so it
       counted cycles 13 to 30 % slow as settled after the supply ramp.
     - broke the product at power-up
     - The startup and restart benches judge the count, startup_overshoot
       and startup_short_pulse against DC-started runs of the same deck, and
       the own rows startup_settling and restart_settling hold every clk
       period after the count, over at least 4 us, within 2 % of the
       DC-started period for the en edge, the supply ramp and ibias lost for
       3 us and back. With the common-gate stage the lines settle before
       the timers release clk, and the figures are within 0.9 to 1.4 %.
     - own rows startup_settling and restart_settling at every corner
   * - DR36
     - The loss delay acted on det and vok together, so a vref loss while
       clk ran was ignored for about 0.3 us while the loop drove nbias up
       and the ring over-sped.
     - broke a mode (reference lost while running)
     - The delay acts on det alone and vok clears present at once through
       a faster comparator tail; a restart clears clk_en only while clk is
       low, with a timer that ends a clk high phase longer than any settled
       one when the ring has stopped (design note "Reference lost while
       the clock runs").
     - restart bench with vref stepped from 0.3 to 0 V while clk runs,
       judged by restart_overshoot, restart_short_pulse and clk_noref_v at
       every corner
   * - DR37
     - The filter's 5.3 MOhm resistors put 290 nV/rtHz on every tail at
       10 kHz, and the jitter deck no longer ran, so the datasheet's noise
       sentence had no run behind it.
     - costs trust and close-in phase noise
     - The filter is gone. The jitter deck carries the whole bias path and
       gives the frequency noise at 1, 10 and 100 kHz and the jitter
       accumulated over 10 and 100 us at the three corners; pbias carries
       about 143 nV/rtHz at 10 kHz at typical, and the close-in noise is
       set by the input diodes and bias_ptat (datasheet, jitter section).
     - ``make jitter`` at the three corners
   * - DR38
     - At ff, -40 C a step from 1.32 to 1.20 V restarted the enable
       sequence, because det's dip from the lagging pin outlasted the loss
       delay, and a restart cleared clk_en in any phase.
     - broke the product at a crossing; broke a mode (restart)
     - The pin no longer sits on the diodes' node, so it does not pull det
       down at a step, the loss delay stays on det, and a restart clears
       clk_en only while clk is low. The supply-step rows at fast_hot with
       -40 C ran without a restart (6.38 %, listed with the -40 C miss, and
       7.08 and 7.93 % with 2 and 4 pF on the pin), and 2 pF on the pin adds
       about 0.6 points at typical. In the last CI run that point found no
       enabled operating point after the power-down and the pin stage's
       vref comparator were added (listed).
     - supply_step_pct at -40 C at every corner; supply_step_pin_2pf at
       typical
   * - DR39
     - A 10 ns supply ramp with en high misses the startup count at every
       corner, not only at slow_cold.
     - costs start-up margin
     - Not fixed; stated under Pins and Operating conditions; listed.
     - none (the startup bench ramps in 5 us)
