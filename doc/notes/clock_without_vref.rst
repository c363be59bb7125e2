Clock ran with vref missing
===========================

With vref at 0 V and ibias present, the first circuit ran at 14.2 MHz
(typical) and 16.1 MHz (slow_cold) with a 61 % duty. The reference-present
detector in enable_control saw only the tail current from ibias, and the
replica loop drove nbias to its top trying to reach a swing of 0 V.

The detector now also requires vref. An equal PMOS pair compares vref with
vss, with a 1:100 NMOS mirror on the vss side, so its output rises once vref
is below about 4.6 n kT/q (0.12 V at -40 C to 0.2 V at 105 C). A ratio sets
the threshold because the current of a single NMOS with its gate on vref
moves by four decades over the corners at 0.15 V. Both detectors feed the
present signal, which holds the loop, the timers and clk.

The startup bench runs en high with ibias absent and with vref at 0 V and
prints the higher clk level as clk_noref_v. With vref at 0 V clk stayed at
9.4 uV (typical), 0.26 uV (slow_cold) and 0.31 mV (fast_hot) (schematic
blocks with the extracted core, ``signoff sim`` startup at the three
corners). The own row clk_noref_v (at most 0.1 V) keeps both cases. Both runs last
3.5 us after en, longer than the hold at every corner. With ibias absent
clk gave one pulse at fast_hot until the detector's leaker was doubled (see
the note Bias blocks ran without a reference).
