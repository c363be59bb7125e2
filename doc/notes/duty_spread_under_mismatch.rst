Duty spread under mismatch
==========================

The first circuit's 20 mismatch samples gave a clk duty of 46.19 to 53.72 %
on the schematic, 1.2 points inside the duty_mismatch row's limits before any
layout parasitics. The target is 2.5 points of margin on the extracted core.

The duty_spread bench splits the duty into two parts. The ring part is the
share of the period in which ringp is above ringn, and the clock buffer part
is the difference between its fall and rise delays as a share of the period.
Their sum is the clk duty. On the first circuit (20 samples, typical
schematic) the ring part had a sigma of 1.19 points and the buffer part 0.83,
for 1.75 in all.

Runs of the same 20 samples with the kit's mismatch switched off
(``mm_ok=0``) everywhere but one block showed that the parts do not mix. With
mismatch in the ring only, the buffer part kept a sigma of 0.05, and with
mismatch in the clock buffer only, the ring part kept 0.01.

Ring
----

Single-device shifts of one sigma on the typical schematic moved the duty by
0.33 points for a load's width, 0.11 to 0.24 for a load's threshold and 0.11
to 0.26 for a pair device's threshold, and by less than 0.01 for a varactor.
The loads were 0.15 um wide, so the kit's 4 nm width draw alone is 2.7 % of
their current.

Each load is now two series pairs of the same 0.15/3 um unit in parallel.
Its resistance and the replica's three-unit chain are unchanged, and four
units average the draws. The ring part's sigma fell to 0.58 points and the
clk duty of the 20 samples to 47.67 to 52.15 % (typical schematic), for about
3 % more period.

Clock buffer
------------

Every resizing of the buffer tried made its part wider, because a slower
mirror node turns the same current mismatch into more delay. The buffer was
kept as it was.

.. list-table::
   :header-rows: 1

   * - Change (mismatch in the clock buffer only, 20 samples)
     - Sigma of the buffer part (points)
   * - none
     - 0.82
   * - mirror devices twice as long
     - 1.17
   * - the same, and the pair twice as wide
     - 1.64
   * - without the 17 fF balance capacitor
     - 0.82
   * - tail current doubled
     - 1.43
   * - balance capacitor removed and mirrors half as long
     - 1.26

These runs were made by hand on the first circuit's typical schematic with
the duty_spread deck, and are not part of the repository.

Present design
--------------

``make duty-spread`` ran the duty_spread bench over 200 mismatch samples at
typical, vtune 0.65 V, with the extracted ring core and the other blocks as
schematics (doc/duty_spread.md). The clk duty spread from 47.03 to 53.03 %
with a sigma of 1.12 points, the ring part 0.67 and the clock buffer part
0.93. The buffer now sets most of the spread, and the extracted core's ring
part stays close to the 0.58 of the schematic.

The sign-off run's 20 samples give 47.60 to 51.98 % over vtune 0.3, 0.65 and
1.0 V, 2.6 points inside the limits. Over 200 samples the tails come within
2.0 points of them.
