RobustRingClock
===============

RobustRingClock is an 8 MHz clock oscillator IP for the switching controller
of a power-management chip. It runs from the always-on 1.2 V rail (1.08 to
1.32 V, -40 to 105 C) in IHP SG13G2 with sg13_lv devices. Four MOS
current-mode logic delay cells form a differential ring whose outputs swing
between ground and 0.3 V. A replica-bias loop holds that swing at the vref
input, and inversion-mode PMOS varactors on every cell output tune the
frequency with vtune. A differential-to-single-ended amplifier and an inverter
make the CMOS clock.

```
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
```

## Results

The figures below come from one CI run of `make test` on a clean clone, which
ran `signoff run` on both configurations in ngspice at the corner named. In
signoff/robustringclock.toml the ring core is its extracted layout (Magic,
with wiring capacitance) and every other block its schematic (kit devices,
junction areas and estimated wire loads), called "schematic blocks with the
extracted core" below. signoff/ring_core.toml judges the tuning rows on the
extracted core alone and gives the same figures.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| tune_low, lowest frequency over vtune 0.3 to 1.0 V | at most 7.0 MHz | 5.20 | 5.34 | 5.60 | met, extracted core |
| tune_high, highest frequency over vtune 0.3 to 1.0 V | at least 9.0 MHz | 10.09 | 10.42 | 10.72 | met, extracted core |
| frequency at nominal controls (vtune 0.65 V) | 7.0 to 9.0 MHz | 8.19 | | | met |
| supply_pushing, 1.08 to 1.32 V | at most 3 % | 0.80 | 1.02 | 0.90 | met |
| temperature_span, -40 to 105 C, worst of vtune 0.3, 0.65 and 1.0 V | at most 10 % | 18.5 | | | missed (listed) |
| power at 8.0 MHz (vtune trimmed) | at most 36 uW (stretch 20) | 18.72 | | | met, stretch met |
| clock_swing, share of vdd | at least 90 % | 100.1 | 100.3 | 100.0 | met |
| duty, worst of vtune 0.3, 0.65 and 1.0 V | 45 to 55 % | 49.79 | 50.28 | 49.17 | met |
| duty_mismatch, 20 samples at typical | 45 to 55 % | no figure (19 samples 46.33 to 53.66) | | | not met, one sample has no operating point (listed) |
| startup, worst of en edge and 5 us ramp, vtune 0.3 and 0.65 V | at most 20 cycles | 19.8 | 32.9 | 17.0 | missed at slow_cold, and at every corner on a 10 ns supply ramp with en tied high (listed) |
| phase_margin of the replica loop | at least 55 degrees | 70.7 | 88.2 | 72.5 | met |
| model_agreement, largest model frequency error at held-out vtune points | at most 3 % | 1.29 | 1.19 | 1.19 | met, model against schematic blocks with the extracted core |
| kvco_ratio (stretch), largest over smallest tuning gain of the fitted law | below 2 | 2007 | 926 | 62 | stretch missed, model |
| area of the drawn ring core | reported | 2825.8 um2 | | | |

All figures are from schematic blocks with the extracted core, except the
tuning rows, which both configurations take from the extracted core. The
frequency row is judged at typical only, as the specification sets the
untrimmed centre there. The own rows of the configuration give the figures
below.

| Own row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| replica_regulation, vrep at -40 and 105 C, 1.08 and 1.32 V | 0.29 to 0.31 V | 0.2967 to 0.2986 | 0.2968 to 0.3022 | 0.2965 to 0.2983 | met |
| amplifier_headroom, least distance of the amplifier output from its range's ends and of nbias below the stage's reach, -40 and 105 C, 1.08 and 1.32 V | at least 0.1 V | 0.138 | 0.112 | 0.144 | met |
| phase_margin_crossings, replica-loop phase margin at -40 and 105 C, 1.08 and 1.32 V | at least 55 degrees | 75.9 | 79.8 | 62.4 | met |
| gain_margin of the replica loop, -40 and 105 C, 1.08 and 1.32 V | at least 10 dB | 15.6 | 13.3 | 17.4 | met |
| supply_step_pct, largest clk period deviation from the DC-started period after 120 mV steps in 10 ns across 1.08 to 1.32 V, -40 and 105 C | at most 5 % | 6.49 | 6.00 | no figure at -40 C (2.61 at 105 C) | missed (listed) |
| supply_ripple_pct, the same under 50 mV peak to peak at 1 MHz around 1.20 V | at most 2 % | 1.70 | 1.66 | no figure at -40 C (0.81 at 105 C) | not met at fast_hot, no operating point at -40 C (listed) |
| supply_step_pin_2pf, supply_step_pct with 2 pF on the ibias pin, 27 C | at most 5 % | 5.40 | | | missed (listed) |
| startup_overshoot, fastest clk cycle above the DC-started frequency, en edge, ramp and every en-fall position | at most 20 % | 0.7 | 0.2 | 3.0 | met |
| startup_short_pulse, shortest clk pulse as a share of the DC-started period, the same cases | at least 40 % | 49.4 | 50.1 | 47.6 | met |
| startup_settling, every clk period after the count within this of the DC-started period, over at least 4 us | at most 2 % | 1.14 | 1.34 | 1.41 | met |
| restart_cycles, count after ibias returns from 3 us off | at most 20 cycles | 21.9 | 30.0 | 19.2 | missed (listed) |
| restart_settling, the same settling after the return | at most 2 % | 0.92 | 1.16 | 0.66 | met |
| restart_overshoot, through the ibias loss and a vref step to 0 V while clk runs | at most 20 % | 0.4 | 0.5 | 1.3 | met |
| restart_short_pulse, the same cases | at least 40 % | 49.6 | 49.9 | 48.5 | met |
| disabled_ua, supply current with en low | at most 0.5 uA | 0.014 | 0.005 | 0.199 | met |
| clk_noref_v, highest clk with ibias absent or vref at 0 V | at most 0.1 V | 0.0001 | 0.0000 | 0.0002 | met |
| noref_supply_ua, supply current with en high and ibias absent | at most 1.0 uA | 1.36 | 0.68 | 1.85 | missed at typical and fast_hot (listed) |
| novref_supply_ua, supply current with en high, ibias present and vref at 0 V | at most 1.0 uA | 0.44 | 0.34 | 1.07 | missed at fast_hot (listed) |
| reference_sink_impedance, the bench's ibias sink at 1 uA | at least 100 MOhm | 2042 | 3337 | 795 | met |
| vb_tuning, frequency moved by vb from 0.9 to 1.1 V at vtune 0.65 V (model bench) | at least 2 % | 9.91 | 6.56 | 8.25 | met |
| model_pushing, model's supply pushing less the transistors' (model bench) | -0.5 to 0.5 points | 0.000 | 0.000 | -0.000 | met |

signoff/ring_core.toml also shows zero DRC errors in the kit's KLayout deck,
an LVS match by netgen and the planted layout fault (the vtune port label
moved onto vb) caught by LVS. The own rule script finds no LU.b or wide-metal
spacing violation on the drawn core. signoff/ring_core.toml ends in SIGNOFF
PASS. signoff/robustringclock.toml ended in SIGNOFF FAIL in that run,
because supply_ripple_pct had no figure at fast_hot with -40 C (no
operating point) and was not yet listed; with that row added to
signoff/pending every failing item of the run is listed, which gives SIGNOFF
OPEN, but the configuration was not run again after the row was added. Its two planted circuit faults
are caught at every corner: the Miller capacitor of bias_ota returned to vref
instead of vrep fails phase_margin, and the varactors' n-well tied to vdd
instead of vb fails vb_tuning, a figure of the model bench. The CI run took
43.9 minutes on 8 cores, above the 30 minutes that CI is meant to stay under,
mostly because the startup bench now sweeps the en fall in twelve runs at
0.25 ns steps and its three corners run last.

The Verilog-A model (doc/model.rst) is a phase integrator whose tuning law
is fitted at each corner by the model bench, from one staircase transient of
the whole oscillator and five runs at settled supplies from 1.08 to 1.32 V.
It agrees with the transistors within 1.27 % at the vtune points that
the fit did not use, and its supply pushing within 0.005 points of theirs
(own row model_pushing). kvco_ratio, a stretch row, is missed by
far, because the varactors' step is narrow against the vtune range, the same
cause as the temperature_span miss. The integrator's reference manual, with
the plots and the current budget, is doc/datasheet.rst.

The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
passives wcs) and fast_hot (ff, 1.32 V, 105 C, passives bcs). Where a row is
run at several controls or supplies, the worst figure is given.

Every miss stands in signoff/pending with its best figure and the attempts
made, together with the misses at the corner crossings, the wiring budget
of the drawn core and the missed stretch row kvco_ratio. `make crossings`
(doc/crossings.rst) was run with the common-gate pin stage, before the
power-down signal and the pin stage's vref comparator were added: of its 150
rows 38 are not met, four of them the frequency row, which the
specification sets at typical only, and the others are listed in
signoff/pending. The jitter and frequency noise estimates (`make jitter`)
and the current budget were run at the same state of the design. The duty
spread (doc/duty_spread.md), the sweeps, the model record, the operating
point and the plots other than the start-up and loop-gain plots were run before the bias lines were filtered and the
replica loop's output stage was rebuilt, so their results in doc/results
and the datasheet describe that earlier design and were not run again. Each
design failure met so far has a short note in doc/notes/, and the design
review's cases are answered in doc/design_review.rst.

## Use

| Command | What it does |
|---|---|
| `make run` | the whole oscillator at the typical corner: frequency and duty (clock bench), then power with vtune trimmed to 8.0 MHz (power bench) |
| `make test` | what CI runs: the drawn core (`make layout`), the unit tests of the project's own measurements, the own layout rules on the core, `signoff run` on each configuration in signoff/, then signoff/pending and the wall time |
| `make layout` | draws the ring core with Magic into build/gds/ring_core.gds |
| `make rules` | the own check of LU.b and the wide-metal spacing on the drawn core |
| `make layout-png` | the picture of the drawn core in doc/ring_core_layout.png |
| `make crossings` | each block's shortest bench at the six corner crossings, outside CI, into doc/crossings.rst |
| `make duty-spread` | the duty cycle over 200 mismatch samples at typical, outside CI, into doc/duty_spread.md and doc/results/duty_spread.csv |
| `make model` | compiles the Verilog-A model (model/robustringclock.va) with OpenVAF for ngspice; `make test` does it first |
| `make model-record` | fits the model at typical with the model bench, then a 2 ms record with vb on a slow triangle and its spectrum, into doc/results/model_spectrum.csv |
| `make sweep-vtune`, `make sweep-supply`, `make sweep-temperature` | frequency against vtune, supply or temperature at the three corners, outside CI, into doc/results/frequency_*.csv |
| `make operating-point` | bias levels at the three corners on the schematic core (doc/operating_point.rst) |
| `make current-budget` | supply current of each block at typical, for the datasheet |
| `make jitter` | period jitter, the bias path's frequency noise and the accumulated jitter at the three corners, estimated from .noise, for the datasheet |
| `make plots` | the datasheet's plots in doc/plots/, from doc/results, a start-up run and the loop bench at each corner |
| `make datasheet-table` | the datasheet's table of rows, from a CI run's values (`DATASHEET_RUN=folder`, default build/signoff) |

`make test` needs the `signoff` command, the project's sign-off tool, which
is installed on the design machine and in CI. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, and `make test` accepts it while the specification
is being built. It also needs ngspice, Magic, OpenVAF, Tcl (tclsh with tcltest), a
Python with KLayout's `klayout` module (`$PYTHON_EXE`) and the IHP SG13G2 kit
under `$PDK_ROOT`. `.ci/run` installs Tcl and make from Debian and the
`klayout` module from PyPI where they are missing, and then runs `make test`.

## Pins

| Pin | Direction | Nominal | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.20 V (1.08 to 1.32 V), 0 V | the only supply |
| en | input | CMOS, active high | asynchronous; a fall is latched only while clk is low, clk_en then clears in that low phase, and ring, clock buffer and bias blocks power down only after clk_en has fallen, so a high phase always finishes and no edge is cut |
| ibias | input | 1.0 uA sunk by the PMU | reaches the input diodes through a common-gate NMOS that holds the pin near 0.35 V (0.35 to 0.39 V over the corners), so the pin's capacitance stays off the tails' lines; the sink must hold its current down to about 0.3 V; the benches use 1 pF on the pin, and one case 2 pF, which adds about 0.6 points to the supply-step figure; no supply step restarts the enable sequence with up to 4 pF at ff, -40 C (the largest case run), but the supply-step rows are met with 1 pF only at 105 C and missed at -40 C (listed in signoff/pending); falls to vss while en is low |
| vref | input | 0.30 V | swing reference, also sets the ibias pin's level; draws no DC current |
| vtune | input | 0.30 to 1.00 V | frequency falls as vtune rises, nominal 0.65 V |
| vb | input | 1.00 V | varactor well, must not sit more than 0.3 V below vtune |
| clk | output | CMOS, 8 MHz | low while en is low, while ibias is absent or vref is below about 0.15 V, and after enable until bias and ring have settled (first rising edge 1.3 us after en at fast_hot, 1.6 us at typical, 2.1 us at slow_cold), and it starts and stops only in a low phase; the hold after enable and after a restart is still timed by two timers (0.51 to 0.84 us and 0.70 to 1.14 us, fast_hot to slow_cold), so its count is missed at slow_cold after an en edge or a 5 us supply ramp, and at every corner after a 10 ns supply ramp with en tied high (listed) |

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top level robustringclock |
| layout/ | Magic Tcl drawing of ring_core, the own rule script, the KLayout script of the layout picture |
| benches/ | ngspice decks, the harness and the bench's reference sink |
| model/ | the Verilog-A model, the model bench, its least-squares fit and its frequency measurement |
| scripts/ | Tcl measurements run by benches (start-up count, power trim search, model record, jitter), the configurations and drivers of the runs outside CI (crossings, sweeps, duty spread, jitter, current budget, model record), the datasheet's table and plots |
| signoff/ | the sign-off configurations (whole oscillator, drawn core), the locked limits' copies, pending |
| tests/ | tcltest tests of the measurements and scripts, rule-check cases in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, model, design review, operating point, ring core layout, crossings and duty-spread tables, design notes, plots (doc/plots) and the results of the runs outside CI (doc/results) |
