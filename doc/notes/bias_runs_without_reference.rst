Bias blocks ran without a reference
===================================

With en high and ibias absent, bias_ptat started from its own kick and the
OTA's boost drove nbias, so the bias blocks drew current with no reference
at all. The PTAT kick and the OTA's output release were then taken from the
reference-present signal of enable_control. Without a reference the startup
bench still gave a supply current of 2.10 uA at typical and 5.28 uA at
fast_hot, and clk gave one full pulse at fast_hot.

Backward path in bias_ota
-------------------------

While the loop is held, the amplifier output is parked on its switched
supply. With no tail current, the input device on vrep conducted backwards
from that output into the tail node, then through the device on vref into
the mirror's diode. A transient with ibias absent at fast_hot gave 4.8 uA in
all, 4.2 uA of it through the OTA's supply switch. A weaker park device cut
this to about 0.7 uA but let the output fall while the loop was held, and
nbias then overshot at release (52 % fast first cycle at fast_hot).

The park is unchanged. An NMOS switch on run is placed between the vrep
input device and the output, so the held output cannot reach the tail. In
operation the switch passes the output level (0.4 to 0.8 V) with its gate at
vdd.

Clock pulse from the pbias charging current
-------------------------------------------

With ibias absent, pbias still charges from vss through the input diode at
enable, and the detector's unit sees that current fall roughly as 1/t. With
one leaker unit (50 to 77 nA) the reference-present signal stayed high for
about 0.9 us at fast_hot, as long as both timers, and clk gave one pulse at
1.43 us (clk_noref_v read 1.32 V).

The leaker now has two units, so the detector needs 100 to 155 nA of the
unit's 250 nA. The charging current falls below that about 0.55 us after en
at fast_hot, while the hold lasts about 1.3 us there. Once the signal falls, the loop
timer is cleared, which clears the clock timer and the clk_en latch, so the
timers restart only if the reference returns.

Current left with ibias absent
------------------------------

Two more branches drew current once the detector had fallen:

- bias_ptat, once kicked by the charging transient, kept running as a
  self-biased loop. Its mirror gate is now held at vss while the
  reference-present signal is low.
- pbias crept up toward the supply for microseconds, and every pbias unit
  conducted below threshold. A pull-up of about 0.1 to 0.2 uA (a long PMOS
  behind a short switch gated by det) now lifts pbias to the switched
  supply while det is low. It is weak against the reference, so an ibias
  that arrives after en still raises det.

The startup bench gives the figures below (schematic blocks with the
extracted core, ``signoff sim signoff/robustringclock.toml startup --corner
CORNER --samples 0``).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - noref_supply_ua
     - 0.367 uA
     - 0.311 uA
     - 0.792 uA
   * - clk_noref_v
     - 31 uV
     - 0.25 uV
     - 0.25 mV
   * - disabled_ua
     - 0.011 uA
     - 0.004 uA
     - 0.170 uA

At fast_hot the remaining current splits as follows (scratch transient of
the same circuit, 2.0 to 2.5 us after en): 0.16 uA in the detectors' own
long-channel sources (vref detector tail, leaker reference and vok load),
0.06 uA in the pbias pull-up, which feeds the bench sink's own leakage with
its reference at zero, and about 0.4 uA of leakage and subthreshold current
in the ring core, the OTA, the clock buffer and bias_ptat while pbias and
pbias_t settle toward the supply.

Both timers also draw their leaker-sized current through their reset devices
while held (0.13 uA at fast_hot). Cutting it was tried three ways, and each
changed the timer lengths. With the long source's gate on present_n or run_n,
its 100 fF of gate slowed those edges and lengthened both timers by about
0.2 us at fast_hot. With a short switch in series on the drain side, the long
device's channel charge jumped the capacitor past its threshold at release.
With the switch on the source side, the charge pulled the capacitor 0.3 V
below vss and nearly doubled both timers at slow_cold. The sources therefore
stay on. The own row noref_supply_ua bounds the sum at 1.0 uA: 0.2 uA for the
detectors, 0.15 uA for the timers, 0.2 uA for the pull-up at its largest and
0.4 uA for the rest.
