Model phase at the operating point, and the long record
=======================================================

The model's phase is the voltage of an internal node whose only branch was
``ddt``, so ngspice found a singular matrix at that node in the operating
point and the transient did not start. ``analysis("static")`` around a DC
conductance did not make it solvable in OpenVAF's build. The model now adds a
conductance on the phase node only while ``$abstime`` is zero, so the phase
starts at zero and integrates freely after it.

The first 2 ms record (``make model-record``) drove vb with ngspice's pulse
source (rise and fall of 16 us, no flat top). The clock's cycle frequencies
rose for about 15 us, stood still for about 17 us and then fell at once,
a sawtooth rather than a triangle, so the spread figures were wrong
(2.81 % and 4.56 dB). vb now comes from a repeated PWL triangle, which gave a
swing of 2.47 % each way and 8.5 dB.

With the bench's clk buffer in the harness, a 40 us piece of the record took
37 s, about 33 minutes for the whole record, past the bench's 30 minute
limit. The record's clk load is a 15 fF capacitor instead, for 12 minutes.
