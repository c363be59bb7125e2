Replica loop rails at the crossings
===================================

The first output stage of bias_ota was a PMOS common-source device from the
switched supply into a diode of two ring loads, with its gate on the
amplifier output. The amplifier output passed an NMOS run switch. Its useful
range was therefore capped near vdd minus an NMOS threshold, and the gate
voltage that the PMOS needed moved with the supply and with its own
threshold. In the crossings the loop railed at ss, 105 C, 1.08 V (vrep
0.323 V, the output on its 0.13 V floor) and at ff, -40 C, 1.32 V (vrep
0.2885 V, the output at its top). At ss, -40 C with the passives at bcs the
phase margin was 50.4 degrees, and at 1.08 V the operating point did not
converge. The own row stage_headroom, the PMOS's Vsd at 1.08 V, read 0.228 V
at ss, 105 C while the loop railed there, so it did not see the fault.

Fix
---

The output stage drives nbias with current units into the same diode of two
ring loads, less the current of an NMOS whose gate is the amplifier output.
The NMOS gate and the amplifier output are both referred to vss, so a supply
step moves neither, and the output only has to follow the NMOS threshold
over the corners. The run switch is a transmission gate. The nulling
resistor is 75 um of rhigh (about 220 kOhm), which puts the compensation
zero near the unity-gain frequency at -40 C, where the loop is fastest.

+----------------------+--------------------------+---------------------------+
| Part                 | First stage of this kind | Present stage             |
+======================+==========================+===========================+
| constant units       | six, 0.5/4 um on pbias   | three, 0.5/4 um on pbias  |
+----------------------+--------------------------+---------------------------+
| PTAT units           | none                     | four, 0.5/4 um on pbias_t |
+----------------------+--------------------------+---------------------------+
| NMOS                 | 0.15/6 um                | 0.25/6 um                 |
+----------------------+--------------------------+---------------------------+
| units' supply        | amplifier supply switch  | own switch, 2/0.3 um,     |
|                      |                          | closed by run             |
+----------------------+--------------------------+---------------------------+
| Miller capacitor     | 14 by 14 um              | 16 by 16 um               |
+----------------------+--------------------------+---------------------------+

The diode needs more current when hot, so part of the stage's current is
taken from the PTAT line. The bias_ota pin pbias_t is appended after nbias
and carries the filtered PTAT line in the top level. On the loop bench it is
the PTAT diode node, as for the ring core. A PTAT unit carries 0.18 to
0.23 uA at -40 C and 0.30 to 0.37 uA at 105 C, against 0.26 uA for a
constant unit. The wider NMOS sinks the larger hot current with its gate
clear of the amplifier's top. It also raises the stage's gain at -40 C,
and the larger Miller capacitor takes back the phase margin lost there.

At 1.08 V and 105 C the reach of the stage is set by the units' Vsd rather
than their current, since they leave saturation about 0.12 V below the
supply. Their own switch, 2 um wide, keeps the drop of the amplifier's
switch off that margin. The switch is also open until run. With en high and
no reference, pbias_t only drifts up to the supply through its filter, and
units on the amplifier's supply fed their current into the held nbias
(noref_supply_ua 1.78 uA at typical in run run12_startup_typ_scratch_top,
1.11 uA with the switch).

At typical and 1.08 V the OTA draws 2.71 uA at 27 C, 2.50 uA at -40 C and
2.97 uA at 105 C, against 2.29 uA at 27 C with six constant units (operating
point of the loop bench, runs run16_runswitch_corners and
run28_reach_corners).

The loop bench has a second bias_ota whose replica input is held 50 mV
above and then below vref. Its output then sits at the lowest and highest
value that the amplifier reaches at that corner with its inputs at their
working level. With the output low the copy's NMOS is off, so its nbias is
the highest that the output stage reaches. The own row amplifier_headroom
takes the least of the working output's distance from either end and of
nbias's distance below that reach (at least 0.1 V). The loop rows
replica_regulation, amplifier_headroom, gain_margin and phase_margin_crossings
run at each process corner at -40 and 105 C and at 1.08 and 1.32 V.

The operating point failed at some cold corners even with the node sets, as
gmin stepping, source stepping and the transient fallback all stopped. The
bench sets rshunt to 100 GOhm, which moves the margins by less than
0.1 degree where the bench also converges without it.

Results
-------

All figures are from the loop bench with schematic blocks and the extracted
core, by ``signoff sim`` loop at typical, slow_cold and fast_hot with
``--at temp=-40,105 --at vdd=1.08,1.32``. Each is the worst over the twelve
points, with its point. The first design is read with the present bench.
Six constant units are from run run28_reach_corners and the present stage
from run run16_runswitch_corners.

+------------------------------+-----------------+-----------------+-----------------+
| Figure                       | first design    | six units       | present stage   |
+==============================+=================+=================+=================+
| vrep                         | 0.2910 to       | 0.2976 to       | 0.2965 to       |
|                              | 0.3085 V        | 0.3005 V        | 0.2989 V        |
+------------------------------+-----------------+-----------------+-----------------+
| phase margin                 | 49.4 deg        | 63.2 deg        | 62.2 deg        |
|                              | (ff, -40 C)     | (ff, -40 C)     | (ff, -40 C)     |
+------------------------------+-----------------+-----------------+-----------------+
| gain margin                  | 12.7 dB         | 16.3 dB         | 13.3 dB         |
|                              | (ff, -40 C)     | (ss, -40 C)     | (ss, -40 C)     |
+------------------------------+-----------------+-----------------+-----------------+
| amplifier output from its    | 0.049 V         | 0.148 V         | 0.136 V         |
| ends                         | (ff, -40 C)     | (ss, -40 C)     | (ss, 105 C)     |
+------------------------------+-----------------+-----------------+-----------------+
| nbias below the stage's      |                 | 0.040 V         | 0.112 V         |
| reach                        |                 | (ff, 105 C)     | (ss, 105 C)     |
+------------------------------+-----------------+-----------------+-----------------+

At the plain corners (run run20_final_plain) the phase margin is
70.6 degrees at typical, 88.1 at slow_cold and 72.4 at fast_hot.

At the six crossings of the crossings configuration, each at 1.08 and
1.32 V (run run18_final_crossings), vrep is 0.2968 to 0.2988 V, with at
least 63.8 degrees of phase margin and 15.3 dB of gain margin. At ss, 105 C
with the passives at bcs and 1.08 V (run run19_final_sshot_bcs) the loop
regulates, with vrep 0.2982 V and a loop gain of 24.0 dB at dc, where six
constant units railed it (vrep 0.3067 V, loop gain -14 dB at dc).

The stage's reach is still short at ss, 105 C and 1.08 V in the crossings,
whose passives give the loads a higher need than the slow_cold corner's.
nbias sits 0.088 V below the reach with the typical passives (0.877 against
0.965 V) and 0.055 V with the passives at bcs (0.917 against 0.972 V).
The units' Vsd caps the reach there, and more units mostly raise the
amplifier output toward its top. Three variants before the present one
show the trade:

+--------------------------+------------------------------+-------------------------------+
| Stage                    | Worst headroom               | Worst phase margin            |
+==========================+==============================+===============================+
| four constant, three     | 0.085 V, output below top    | 60.9 deg (ff, -40 C, 1.32 V)  |
| PTAT, NMOS 0.15/6        | (ss, 105 C, 1.08 V)          |                               |
+--------------------------+------------------------------+-------------------------------+
| four constant, three     | 0.097 V, nbias below reach   | 53.0 deg (ff, -40 C, 1.32 V)  |
| PTAT, NMOS 0.3/6         | (ss, 105 C, 1.08 V)          |                               |
+--------------------------+------------------------------+-------------------------------+
| three constant, four     | 0.108 V, nbias below reach   | 55.2 deg (ff, -40 C, 1.32 V)  |
| PTAT, NMOS 0.25/6,       | (ss, 105 C, 1.08 V)          |                               |
| 14 um Miller capacitor   |                              |                               |
+--------------------------+------------------------------+-------------------------------+

These are runs run01_u4t3_corners, run02_u4t3_n03 and run07_u3t4_n025_sw2,
with the units on a 2 um amplifier switch in the last. A 90 um nulling
resistor in place of the larger capacitor gave 61.3 degrees but 10.7 dB of
gain margin at ss, -40 C.

With the present stage and the top level's instance given its pbias_t pin
(run run17_startup_runswitch_scratch_top, a copy of the design with that
instance line), the startup bench gives at most 17.8 cycles, a shortest
pulse of 48.4 % of the period and 0.18 uA disabled, all at fast_hot.
noref_supply_ua is missed, at 1.11 uA at typical and 5.67 uA at fast_hot.
The bench's no-reference transient alone gives 0.91 and 2.11 uA with six
constant units and the filtered lines, so fast_hot was already over its
limit of 1 uA. With no reference, present and run are high for about
0.3 us near 1.3 us while pbias charges, and pbias_t_line is then still
about 0.6 V, so the PTAT units drive nbias and the ring. The lines then
settle later, and at fast_hot a current pulse of up to 17 uA near 2.25 us,
while ringn drifts up through 0.6 V, falls into the 2 to 3 us window of the
measurement. This is still open.

The clock, supply and startup figures below are from the six-unit stage.

At typical the clock bench gives 8.15 MHz with a duty of 49.8 to 49.9 %,
and the supply bench 0.77 % of pushing from 1.08 to 1.32 V, against 1.05 %
before (schematic blocks with the extracted core, ``signoff sim`` clock and
supply at typical, with the filtered tail bias lines).

Before the tail bias lines were filtered, the new stage gave 16.6 cycles on
the startup bench at typical and 16.0 at fast_hot, a shortest pulse of
49.3 and 48.7 % of the period, and 1.01 % of pushing at slow_cold and
0.80 % at fast_hot (1.08 and 1.34 % before). Those runs were not repeated
with the filtered lines.
