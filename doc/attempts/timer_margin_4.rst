Clamp timer margins, fourth attempt
===================================

Aimed at clamp_dd_timer. In the stress to VDD2, C_E returns to VSS2, which
rises to about 0.93 V, and VDD2_E rides up with it to about 1.2 V, which
leaves Mp1_dd only about 0.8 V of drive. C_E was returned to VDD2 in place of
VSS2.

Hand runs at ss_hot, clamp and detector as their schematics, every other
block extracted:

.. list-table::
   :header-rows: 1

   * - C_E returned to
     - clamp_dd_timer (V)
     - clamp_timer (V)
     - pad peak, stress to VSS2 (V, at most 3.0)
   * - VSS2 (as drawn)
     - -0.279
     - -0.122
     - 2.32
   * - VDD2
     - -0.187
     - -0.214
     - 3.35

In the stress to VSS2, VDD2 floats and Mclamp_dd charges it to 2.0 V, which
then lifts VDD2_E through C_E and turns Mp1 off early, so row 2 fails. C_E
stays on VSS2.
