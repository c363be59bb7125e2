Replica loop rails at fast_hot and 1.08 V
=========================================

With 4 um loads the replica loop could not hold vrep at ff, 105 C and
1.08 V. The loads needed more gate voltage than the output stage of
bias_ota could give below the supply, so nbias sat at its upper limit, the
swing grew and the frequency fell by more than the supply_pushing row allows.

The loads were shortened to 3 um, which lowers the needed nbias to 0.72 V at
fast_hot and 1.08 V (loop bench in the sign-off run, schematic). Shorter
loads raise the replica gain most at slow_cold, where the phase_margin row is
judged with the rest. The own rows
replica_regulation (vrep within 10 mV of vref at 1.08 and 1.32 V) and
stage_headroom (at least 0.15 V across the output stage at 1.08 V) kept this
case at every corner. stage_headroom later passed where the loop railed,
and amplifier_headroom replaced it (see the note on the loop at the
crossings).
