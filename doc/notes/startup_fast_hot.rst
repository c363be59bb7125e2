Start-up slow at fast_hot
=========================

At fast_hot, with vtune 0.3 V and a 5 us vdd ramp, the clock reaches full
swing in 21.1 cycles against the startup row's 20. Typical takes 11.4
cycles and slow_cold 9.3 (startup bench in the sign-off run, schematic). The
row is open and listed in signoff/pending.

At enable the loads are still off while the tails turn on, so the replica
level flies up and the loop drives nbias to about 0.97 V, well above its
0.73 V operating point. The OTA then pulls nbias back at its slew rate, which
takes about 1.5 us at fast_hot, and the ring's amplitude overshoots until it
has.

Three changes were tried. Each gave the worst figure at fast_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Worst cycles
   * - none (baseline)
     - 23.5
   * - boost capacitor a quarter the size, or the boost removed
     - 23.5, 22.7
   * - OTA tail current doubled (kept), or a limiter on the output current,
       or both
     - 21.1, 27.5, 24.1
   * - doubled tail and a vrep clamp four times wider
     - 21.2

The next step is to keep nbias from being pulled above its operating point
at enable, for example by parking it at the level of a load-sized diode fed
from the reference, rather than to speed up the slew.

The bench gives no node an initial condition, and the sign-off run notes
that its operating point converged only through ngspice's transient
fallback. The ring then starts from the disabled state, and the 6 fF
imbalance on cell 1 sets the direction of its start. Whether the fallback
leaves a bias node unsettled at t = 0 has not been checked yet.
