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
| tune_low, lowest frequency over vtune 0.3 to 1.0 V | at most 7.0 MHz | 5.22 | 5.37 | 6.85 | met, extracted core |
| tune_high, highest frequency over vtune 0.3 to 1.0 V | at least 9.0 MHz | 10.12 | 10.47 | 12.92 | met, extracted core |
| frequency at nominal controls (vtune 0.65 V) | 7.0 to 9.0 MHz | 8.22 | | | met |
| supply_pushing, 1.08 to 1.32 V | at most 3 % | 1.07 | 1.44 | 2.44 | met |
| temperature_span, -40 to 105 C, worst of vtune 0.3, 0.65 and 1.0 V | at most 10 % | 15.9 | | | missed (listed) |
| power at 8.0 MHz (vtune trimmed to 0.660 V) | at most 36 uW (stretch 20) | 18.21 | | | met, stretch met |
| clock_swing, share of vdd | at least 90 % | 100.2 | 100.3 | 100.0 | met |
| duty, worst of vtune 0.3, 0.65 and 1.0 V | 45 to 55 % | 49.81 | 50.31 | 49.42 | met |
| duty_mismatch, 20 samples at typical | 45 to 55 % | 47.33 to 51.58 | | | met |
| startup, worst of en edge and 5 us ramp, vtune 0.3 and 0.65 V | at most 20 cycles | 17.5 | 23.7 | 17.8 | missed at slow_cold (listed) |
| phase_margin of the replica loop | at least 55 degrees | 70.6 | 88.1 | 72.4 | met |
| model_agreement, largest model frequency error at held-out vtune points | at most 3 % | 1.27 | 1.20 | 1.07 | met, model against schematic blocks with the extracted core |
| kvco_ratio (stretch), largest over smallest tuning gain of the fitted law | below 2 | 885 | 3274 | 89 | stretch missed, model |
| area of the drawn ring core | reported | 2825.8 um2 | | | |

All figures are from schematic blocks with the extracted core, except the
tuning rows, which both configurations take from the extracted core. The
frequency row is judged at typical only, as the specification sets the
untrimmed centre there. The own rows of the configuration give the figures
below.

| Own row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| replica_regulation, vrep at -40 and 105 C, 1.08 and 1.32 V | 0.29 to 0.31 V | 0.2967 to 0.2986 | 0.2968 to 0.2988 | 0.2965 to 0.2983 | met |
| amplifier_headroom, least distance of the amplifier output from its range's ends and of nbias below the stage's reach, -40 and 105 C, 1.08 and 1.32 V | at least 0.1 V | 0.138 | 0.112 | 0.144 | met |
| phase_margin_crossings, replica-loop phase margin at -40 and 105 C, 1.08 and 1.32 V | at least 55 degrees | 75.8 | 79.8 | 62.2 | met |
| gain_margin of the replica loop, -40 and 105 C, 1.08 and 1.32 V | at least 10 dB | 15.7 | 13.3 | 17.2 | met |
| supply_step_pct, largest clk period deviation after 120 mV steps in 10 ns across 1.08 to 1.32 V | at most 5 % | 3.45 | 4.38 | 2.51 | met |
| supply_ripple_pct, the same under 50 mV peak to peak at 1 MHz around 1.20 V | at most 2 % | 1.43 | 1.50 | 0.84 | met |
| startup_overshoot, fastest clk cycle above the settled frequency | at most 20 % | 1.6 | 1.8 | 1.7 | met |
| startup_short_pulse, shortest clk pulse as a share of the settled period | at least 40 % | 49.0 | 48.3 | 48.4 | met |
| disabled_ua, supply current with en low | at most 0.5 uA | 0.012 | 0.004 | 0.179 | met |
| clk_noref_v, highest clk with ibias absent or vref at 0 V | at most 0.1 V | 0.0001 | 0.0000 | 0.0002 | met |
| noref_supply_ua, supply current with en high and ibias absent | at most 1.0 uA | 1.11 | 0.75 | 5.67 | missed at typical and fast_hot (listed) |
| reference_sink_impedance, the bench's ibias sink at 1 uA | at least 100 MOhm | 2086 | 3456 | 801 | met |
| vb_tuning, frequency moved by vb from 0.9 to 1.1 V at vtune 0.65 V (model bench) | at least 2 % | 9.87 | 6.49 | 8.23 | met |
| model_pushing, model's supply pushing less the transistors' (model bench) | -0.5 to 0.5 points | 0.001 | -0.001 | -0.005 | met |

signoff/ring_core.toml also shows zero DRC errors in the kit's KLayout deck,
an LVS match by netgen and the planted layout fault (the vtune port label
moved onto vb) caught by LVS. The own rule script finds no LU.b or wide-metal
spacing violation on the drawn core. signoff/ring_core.toml ends in SIGNOFF
PASS, and signoff/robustringclock.toml in SIGNOFF OPEN, since each of its
failing items is listed in signoff/pending. Its two planted circuit faults
are caught at every corner: the Miller capacitor of bias_ota returned to vref
instead of vrep fails phase_margin, and the varactors' n-well tied to vdd
instead of vb fails vb_tuning, a figure of the model bench. The CI run took
19.5 minutes on 8 cores.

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
(doc/crossings.rst) was run with the present circuit: of its 114 rows 17 are not met, three of them
the frequency row, which the specification sets at typical only, and the
others are listed in signoff/pending.
The duty spread (doc/duty_spread.md), the sweeps, the model record, the
operating point, the current budget and the plots were
run before the bias lines were filtered and the replica loop's output stage
was rebuilt, so their results in doc/results and the datasheet describe that
earlier design and were not run again. The jitter and frequency noise
estimates were run with the present bias path (`make jitter`). Each design failure met so far has a
short note in doc/notes/, and the design review's cases are answered in
doc/design_review.rst.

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
| clk | output | CMOS, 8 MHz | low while en is low, while ibias is absent or vref is below about 0.15 V, and after enable until bias and ring have settled (first rising edge 1.3 us after en at fast_hot, 1.6 us at typical, 2.1 us at slow_cold), and it starts and stops only in a low phase; the hold after enable and after a restart is still timed by two timers (0.51 to 0.84 us and 0.70 to 1.14 us, fast_hot to slow_cold), so its count is missed at slow_cold (listed) |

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
