Narrow loads from the kit generator fail DRC
============================================

The first drawn core failed the kit's KLayout deck on every ring load
(0.15/3 um NMOS from ``sg13g2::sg13_lv_nmos_draw``). M1.b was flagged
between the gate contact's Metal1 and the drain and source Metal1, and
M1.d and M2.d were flagged on the drain and source pads.

With a 0.15 um channel the generator places the gate contact 0.1 um above
the diffusion contacts, and its gate via spans the whole gate length, so
the Metal1 corners come within 0.16 um of each other. The diffusion pads are
a single via wide, so their Metal1 and Metal2 fall below the minimum areas
(0.09 and 0.144 um2).

The loads are now generated with ``polycov 80 viagate 60``, which shortens
the gate contact and its via away from the pad corners, and
layout/ring_core.tcl extends every load pad downward on Metal1 and Metal2.
The same run also showed that TopVia1 cuts need a 0.62 um via area in Magic
before any cut is written, and that the two 26 um decoupling MIMs must sit
0.6 um apart, because abutted bottom plates leave their TopMetal1 plates
1.6 um apart (TM1.b asks for 1.64 um). The sign-off run of
signoff/ring_core.toml now passes drc with no violation.
