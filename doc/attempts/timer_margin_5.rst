Clamp timer margins, fifth attempt
==================================

Aimed at both timer rows. Both clamps' triggers shared one detector node,
VDD2_E, whose timer capacitor C_E returned to VSS2. In the stress to VDD2,
VSS2 floats up about 0.9 V and lifts VDD2_E with it, so Mp1_dd keeps less
drive; in the stress to VSS2, Mclamp_dd charges the floating VDD2 through the
whole pulse and takes part of the pulse's rise from Mclamp. Each clamp now has
a detector of its own: Mclamp's with C_E on VSS2, Mclamp_dd's with C_E on
VDD2 (the fourth attempt moved the one shared C_E to VDD2, which failed the
stress to VSS2; here each clamp keeps its own). The detector cell gained a
pin, RETURN, for C_E's lower plate, and the macro places the second detector
mirrored above the first.

Runs of `signoff sim signoff/halo.toml BENCH --corner C --samples 0` on the
extracted macro, before (one shared detector, the macro at 4b5faac) and after
(one detector per clamp):

.. list-table:: clamp_timer, stress to VSS2 (V, at least 0)
   :header-rows: 1

   * - Corner
     - before
     - after
     - after, from 0.5 ns (gc_late_margin_v)
   * - tt
     - +0.009
     - +0.025
     - +0.165
   * - ss_hot
     - -0.127
     - -0.102
     - +0.159
   * - ss_cold
     - -0.018
     - -0.003
     - +0.142
   * - ff_hot
     - +0.023
     - +0.040
     - +0.200
   * - ff_cold
     - +0.058
     - +0.069
     - +0.152

.. list-table:: clamp_dd_timer, stress to VDD2 (V, at least 0)
   :header-rows: 1

   * - Corner
     - before
     - after
     - after, from 0.5 ns (gc_dd_late_margin_v)
   * - tt
     - -0.137
     - -0.051
     - +0.030
   * - ss_hot
     - -0.257
     - -0.167
     - -0.074
   * - ss_cold
     - -0.169
     - -0.079
     - -0.0004
   * - ff_hot
     - -0.102
     - -0.031
     - +0.055
   * - ff_cold
     - -0.087
     - -0.010
     - +0.005

.. list-table:: Pad and floating rail peaks (V)
   :header-rows: 1

   * - Corner
     - stress pad, before / after
     - VDD2 in the stress, before / after
     - stress_vdd2 pad, before / after
     - VSS2 in the stress to VDD2, before / after
   * - tt
     - 1.878 / 1.869
     - 1.243 / 0.996
     - 1.947 / 1.690
     - 0.995 / 0.964
   * - ss_hot
     - 2.328 / 2.290
     - 1.596 / 1.296
     - 2.196 / 1.997
     - 0.928 / 0.916
   * - ss_cold
     - 1.913 / 1.908
     - 1.218 / 0.973
     - 2.069 / 1.734
     - 1.039 / 0.997
   * - ff_hot
     - 1.949 / 1.920
     - 1.384 / 1.104
     - 1.904 / 1.700
     - 0.921 / 0.904
   * - ff_cold
     - 1.638 / 1.633
     - 1.060 / 0.834
     - 1.845 / 1.485
     - 1.021 / 0.947

With the pulse's flat top held for 10 ns (the stress_hold and stress_vdd2_hold
rows), the pad in the stress to VDD2 reached 2.273 V at ff_cold, 2.317 V at
tt and 2.305 V at ss_hot with the shared detector, as VSS2 charged and lifted
VDD2_E; with one detector per clamp it stays at 1.485 V (ff_cold), 1.726 V
(tt) and 2.056 V (ss_hot). In the stress to VSS2 the held pad moved from
2.377 to 2.302 V at ss_hot, and VDD2 from 1.717 to 1.296 V.

Both margins moved up at every corner, by 0.011 to 0.025 V for clamp_timer
and by 0.07 to 0.09 V for clamp_dd_timer, and clamp_timer is now met at tt,
ff_hot and ff_cold. Neither row is met at every corner. What is left is the
reference: it is a clamp that carries the whole 0.3 A at 2.4 V with its bulk
at its source. With two clamps the pulse's rise is shared, so neither clamp
sits at that operating point at the window's start; in the stress to VDD2, Mclamp_dd's bulk is the floating VSS2,
0.9 V above its source, which lowers its threshold against the reference's.
The rows in time, the pad held for 10 ns at every corner, are met with about
0.7 V to spare at worst (ss_hot). Both timer rows stay printed and open, as out of reach
after five recorded attempts.
