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
 ibias ──► input diode ──pbias──────────────────────────► every tail
              └──► bias_ptat ──pbias_t (PTAT share)──────► every tail
 vref ───► bias_ota ◄── vrep ── replica_cell
              └─► output stage ──nbias──► loads of every delay cell and of the replica
 vtune, vb ──► I-MOS varactors on every cell output
 ┌──► delay_cell 1 ─► delay_cell 2 ─► delay_cell 3 ─► delay_cell 4 ──┐
 └──────────────────────── crossed (one inversion) ◄─────────────────┤
                                                    clock_buffer ◄───┘──► clk
 en ──► enable_control (en buffers, reference-present detector) ──► every block
```

## Results

Every figure below comes from the schematic (kit transistors, kit capacitors
and resistors, estimated wire loads), simulated in ngspice by the sign-off run
of `make test` (`signoff run signoff/robustringclock.toml`) at the corner
named. The ring core is not drawn yet, so the rows that the specification
sets on the extracted core (tuning and duty) are judged here on the schematic
only.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| tune_low, lowest frequency over vtune 0.3 to 1.0 V | at most 7.0 MHz | 6.09 | 6.16 | 6.57 | met on the schematic |
| tune_high, highest frequency over vtune 0.3 to 1.0 V | at least 9.0 MHz | 11.73 | 11.86 | 12.59 | met on the schematic |
| frequency at nominal controls | 7.0 to 9.0 MHz | 8.48 | | | met |
| supply_pushing, 1.08 to 1.32 V | at most 3 % | 0.83 | 0.80 | 1.44 | met |
| temperature_span, -40 to 105 C, worst of vtune 0.3, 0.65 and 1.0 V | at most 10 % | 5.46 | | | met |
| power at 8.0 MHz (vtune trimmed to 0.694 V) | at most 36 uW (stretch 20) | 16.7 | | | met, stretch met |
| clock_swing, share of vdd | at least 90 % | 100.3 | 100.3 | 100.0 | met |
| duty, worst of vtune 0.3, 0.65 and 1.0 V | 45 to 55 % | 50.14 | 50.36 | 49.76 | met on the schematic |
| duty_mismatch, 20 samples | 45 to 55 % | 46.19 to 53.72 | | | met on the schematic |
| startup, worst of en edge and 5 us ramp, vtune 0.3 and 0.65 V | at most 20 cycles | 11.4 | 9.3 | 21.1 | missed at fast_hot |
| phase_margin of the replica loop | at least 55 degrees | 79.6 | 98.7 | 75.4 | met |
| replica_regulation (own row), vrep at 1.08 and 1.32 V | 0.29 to 0.31 V | 0.299 to 0.301 | 0.299 to 0.301 | 0.298 to 0.302 | met |
| stage_headroom (own row), output stage Vsd at 1.08 V | at least 0.15 V | 0.43 | 0.41 | 0.36 | met |
| model_agreement, kvco_ratio (stretch) | at most 3 %, below 2 | | | | not built |
| area of the drawn core | reported | | | | not drawn |

The bench's cascoded ibias sink has an output impedance of 2.1 GOhm at
typical, 3.5 GOhm at slow_cold and 0.80 GOhm at fast_hot at 1 uA (own row
reference_sink_impedance, at least 100 MOhm, in the same sign-off run).

The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C,
passives wcs) and fast_hot (ff, 1.32 V, 105 C, passives bcs). Where a row is
run at several controls or supplies, the worst figure is given.

The startup row is missed at fast_hot and stands in signoff/pending, with the
attempts made so far. The list also holds every part of the specification that
is not built yet: the drawn and extracted ring core, the Verilog-A model and
its bench, the planted faults and the run at the remaining corner crossings.
The operating point of the three corners and the measured k of
f = k / (2 pi R C) are given in doc/operating_point.rst, and each design
failure met so far has a short note in doc/notes/.

## Use

| Command | What it does |
|---|---|
| `make run` | the whole oscillator at the typical corner: frequency and duty (clock bench), then power with vtune trimmed to 8.0 MHz (power bench) |
| `make test` | what CI runs: the drawn core (`make layout`), the unit tests of the project's own measurements, the own layout rules on the core, `signoff run` on each configuration in signoff/, then signoff/pending and the wall time |
| `make layout` | draws the ring core with Magic into build/gds/ring_core.gds |
| `make rules` | the own check of LU.b and the wide-metal spacing on the drawn core |
| `make layout-png` | the picture of the drawn core in doc/ring_core_layout.png |
| `make crossings` | each block's shortest bench at the six corner crossings, outside CI, into doc/crossings.rst |
| `make duty-spread` | the duty cycle over 200 mismatch samples at typical, outside CI, into doc/duty_spread.md |

`make test` needs the `signoff` command, the project's sign-off tool, which
is installed on the design machine and in CI. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, and `make test` accepts it while the specification
is being built. It also needs ngspice, Magic, Tcl (tclsh with tcltest), a
Python with KLayout's `klayout` module (`$PYTHON_EXE`) and the IHP SG13G2 kit
under `$PDK_ROOT`. `.ci/run` installs Tcl and make from Debian and the
`klayout` module from PyPI where they are missing, and then runs `make test`.

## Pins

| Pin | Direction | Nominal | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.20 V (1.08 to 1.32 V), 0 V | the only supply |
| en | input | CMOS, active high | asynchronous, low turns every branch off and holds clk low once clk has fallen, so a high phase always finishes |
| ibias | input | 1.0 uA sunk by the PMU | gate and drain of the input diode |
| vref | input | 0.30 V | swing reference, draws no DC current |
| vtune | input | 0.30 to 1.00 V | frequency falls as vtune rises, nominal 0.65 V |
| vb | input | 1.00 V | varactor well, must not sit more than 0.3 V below vtune |
| clk | output | CMOS, 8 MHz | low while en is low, while ibias is absent or vref is below about 0.15 V, and after enable until bias and ring have settled (first rising edge 1.3 us after en at fast_hot, 1.6 us at typical, 2.1 us at slow_cold), and it starts and stops only in a low phase |

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the top level robustringclock |
| layout/ | Magic Tcl drawing of ring_core, the own rule script, the KLayout script of the layout picture |
| benches/ | ngspice decks, the harness and the bench's reference sink |
| scripts/ | Tcl measurements run by benches (start-up count, power trim search), the crossings and duty-spread configurations and the crossings table writer |
| signoff/ | the sign-off configurations (whole oscillator, drawn core), the locked limits' copies, pending |
| tests/ | tcltest tests of the measurements and scripts, rule-check cases in tests/cases, planted faults in tests/faults |
| doc/ | design review, operating point, ring core layout, crossings and duty-spread tables, design notes |
