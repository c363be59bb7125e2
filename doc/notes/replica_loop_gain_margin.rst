Replica loop gain margin at slow_cold
=====================================

The replica loop had 75 to 99 degrees of phase margin but only 6.0 dB of
gain margin at slow_cold (11.7 dB typical, 13.4 dB fast_hot). Its phase
passed -180 degrees near 10 MHz, beside the ring frequency.

Above the unity-gain frequency the loop gain did not keep falling. From
2 MHz to 10 MHz it stayed near -5 dB while the phase dropped by more than
90 degrees. Two parts of bias_ota caused this. The nulling resistor (75 um
of rhigh, about 220 kOhm) put the compensation zero near 2.5 MHz, well below
the other poles, so the gain flattened from there on. The self-cascoded
mirror of the input pair had 0.3/8 um lower devices, and their gate
capacitance put the mirror pole near 10 MHz inside the Miller loop, where it
turned the phase quickly. Adding capacitance at the OTA output, the mirror
node or vrep made the margin worse, which points at the mirror and the
zero rather than at nbias.

The mirror's lower devices were shortened to 0.3/3 um and the nulling
resistor to 45 um (about 130 kOhm). Shorter still (0.3/2 um or 1.2/2 um)
gave more margin but moved vrep to 0.2897 V at fast_hot and 1.32 V, below the
replica_regulation row. The loop bench now gives 13.1 dB at slow_cold,
13.9 dB at typical and 13.2 dB at fast_hot, with 71 to 82 degrees of phase
margin (schematic, ``signoff sim`` loop at each corner). The own row
gain_margin (at least 10 dB) keeps this case. The later output stage on
current units took the resistor back to 75 um, where its zero sits near the
unity-gain frequency at -40 C (see the note on the loop at the crossings).

The loop bench reads the margin from the largest loop gain at or beyond
the first -180 degree crossing, so that a peak above the crossing is not
missed. If the phase does not reach -180 degrees up to 1 GHz, the margin is
taken from the largest gain above the unity-gain frequency, a lower bound
over the swept band, and the log says so. Without a unity-gain crossing no
margin is printed and the row fails.
