Clamp timer margins, third attempt
==================================

A wider Mclamp needs less gate for 0.3 A at 2.4 V. The kit's model leaks less
per um in narrow fingers (8.1 nA/um in 2 um fingers against 12.3 in 8 um at
ff and 125 C, Vgs 0 V, Vds 1.32 V), so the width was grown in narrow fingers,
on top of the second attempt (trigger fed from the landing, Mp1 80 um).

Hand runs as before, stress rows at ss_hot and the leakage bench at ff_hot:

.. list-table::
   :header-rows: 1

   * - Mclamp
     - clamp_timer (V)
     - clamp_dd_timer (V)
     - leakage, VDD2 off (uA, at most 10)
   * - 400 um, 4 um fingers, Mp1 40 um, feed from the drain bus
     - -0.104
     - -0.267
     - 8.83
   * - 500 um, 4 um fingers, Mp1 40 um, feed from the drain bus
     - -0.031
     -
     -
   * - 440 um, 2 um fingers
     - -0.014
     - -0.192
     - 9.20
   * - 480 um, 2 um fingers
     - +0.013
     - -0.170
     - 9.85
   * - 480 um, 3 um fingers
     - +0.016
     - -0.166
     - 10.68

Only the widest clamps meet clamp_timer, and they leave 0.15 uA of the
leakage row's 10 uA, or miss it. Mp1 at 80 um adds about 1 uA of its own
off-current there. None comes near clamp_dd_timer. A clamp of 240 fingers
would also double the drawn area. The drawn clamp stays at 400 um in 4 um
fingers with Mp1 at 28 um.
