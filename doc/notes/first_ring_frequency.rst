First ring below the band
=========================

The first whole circuit ran at 6.65 MHz at typical and nominal controls,
below the frequency row's 7.0 MHz. The node capacitance had been sized with
the plan's k of 1.2 and a hand estimate of the varactor's capacitance.

k was measured from the ring itself (the operating-point note gives the
method), and the varactor widths were then sized for 8 MHz at vtune 0.65 V.
The clock bench gives 8.48 MHz at typical on the schematic.
