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

The output stage is now six pbias current units into the same diode, less
the current of an NMOS (0.15/6 um) whose gate is the amplifier output. The
NMOS gate and the amplifier output are both referred to vss, so a supply
step moves neither, and the output only has to follow the NMOS threshold
over the corners. The run switch is a transmission gate. Five units leave
the diode short of the 1.2 uA that it needs at ff, 105 C, and the loop rails
there. A 0.3/4 um NMOS with eight units gave the stage twice the gain at
-40 C and a phase margin of 31 degrees at ff, -40 C. The nulling resistor is
75 um of rhigh (about 220 kOhm), which puts the compensation zero near the
unity-gain frequency at -40 C, where the loop is fastest. The stage draws
1.4 uA against about 1 uA before.

The loop bench gained a second bias_ota whose replica input is held 50 mV
above and then below vref. Its output then sits at the lowest and highest
value that the amplifier reaches at that corner with its inputs at their
working level. With the output low the copy's NMOS is off, so its nbias is
the highest that the output stage reaches. The own row amplifier_headroom
takes the least of the working output's distance from either end and of
nbias's distance below that reach (at least 0.1 V). The reach was added
after a run at ss, 105 C, passives bcs, 1.08 V, where the loop railed on the
stage's reach (loop gain -14 dB at dc, vrep 0.3067 V) with the output still
0.103 V above the amplifier's floor. The loop rows
replica_regulation, amplifier_headroom, gain_margin and phase_margin_crossings
run at each process corner at -40 and 105 C and at 1.08 and 1.32 V.

The operating point failed at some cold corners even with the node sets, as
gmin stepping, source stepping and the transient fallback all stopped. The
bench sets rshunt to 100 GOhm, which moves the margins by less than
0.1 degree where the bench also converges without it.

Results
-------

Loop bench, schematic blocks with the extracted core, ``signoff sim`` loop
at typical, slow_cold and fast_hot with ``--at temp=-40,105 --at
vdd=1.08,1.32``, and at the crossings of the crossings configuration. The
first design is read with the new bench, so its headroom is the new figure.
Worst value over the points of each set.

+-------------------------------+-----------------+-----------------+
| Figure                        | first design    | new stage       |
+===============================+=================+=================+
| vrep, 12 corner points        | 0.2910 to 0.3085| 0.2976 to 0.3005|
+-------------------------------+-----------------+-----------------+
| phase margin, 12 points       | 49.4 deg        | 63.4 deg        |
|                               | (ff, -40 C)     | (ff, -40 C)     |
+-------------------------------+-----------------+-----------------+
| gain margin, 12 points        | 12.7 dB         | 16.2 dB         |
|                               | (ff, -40 C)     | (ss, -40 C)     |
+-------------------------------+-----------------+-----------------+
| amplifier output from its     | 0.049 V         | 0.148 V         |
| ends, 12 points               | (ff, -40 C)     | (ss, -40 C)     |
+-------------------------------+-----------------+-----------------+
| nbias below the stage's       |                 | 0.040 V         |
| reach, 12 points              |                 | (ff, 105 C)     |
+-------------------------------+-----------------+-----------------+
| ss, 105 C, 1.08 V: vrep,      | 0.323 V,        | 0.2997 V,       |
| headroom                      | 0.041 V         | 0.303 V         |
+-------------------------------+-----------------+-----------------+
| ff, -40 C, 1.32 V: vrep,      | 0.2885 V,       | 0.2980 V,       |
| headroom                      | 0.040 V         | 0.250 V         |
+-------------------------------+-----------------+-----------------+
| ss, -40 C, passives bcs:      | 50.6 / 50.5 deg | 65.5 / 65.3 deg |
| phase margin at 1.08 / 1.32 V |                 |                 |
+-------------------------------+-----------------+-----------------+

At the six crossings of the crossings configuration, each at 1.08 and
1.32 V, the new stage holds vrep at 0.2977 to 0.2997 V with at least
65.3 degrees of phase margin, 18.1 dB of gain margin and 0.156 V between
the amplifier output and its ends.

The stage's reach is short at 105 C. nbias sits 0.040 V below it at ff,
105 C, 1.08 V and 0.063 V at ss, 105 C, 1.08 V, so amplifier_headroom is
missed at five of the twelve points, and at ss, 105 C with the passives at
bcs and 1.08 V the loop rails (vrep 0.3067 V, nbias 0.907 V against a reach
of 0.908 V). A seventh unit held that case (vrep 0.300 V, loop gain 21 dB at
dc) but raised the output to 0.717 V at ss, -40 C, 1.08 V (0.097 V below
the amplifier's top), and the operating point at typical, -40 C no longer
converged. A stage with more reach at 105 C and no more gain at -40 C is
still needed.

At typical the clock bench gives 8.15 MHz with a duty of 49.8 to 49.9 %,
and the supply bench 0.77 % of pushing from 1.08 to 1.32 V, against 1.05 %
before (schematic blocks with the extracted core, ``signoff sim`` clock and
supply at typical, with the filtered tail bias lines).

Before the tail bias lines were filtered, the new stage gave 16.6 cycles on
the startup bench at typical and 16.0 at fast_hot, a shortest pulse of
49.3 and 48.7 % of the period, and 1.01 % of pushing at slow_cold and
0.80 % at fast_hot (1.08 and 1.34 % before). Those runs were not repeated
with the filtered lines.
