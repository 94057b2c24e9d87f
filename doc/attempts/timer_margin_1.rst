Clamp timer margins, first attempt
==================================

The second clamp took the margins negative. In the stress to VSS2 Mclamp_dd
fires too and charges VDD2's 10 pF, so at the end of the pulse's rise (the
start of the judged window, 0.2 ns into the pulse) it carries about 60 mA of
the 0.31 A. The pad then stands 0.24 V lower than with one clamp, GC follows
it, and Mclamp carries 0.25 A at about 1.8 V on its drain bus while the
criterion asks for the gate that carries 0.3 A at 2.4 V. Later in the pulse
the margin is positive. In the stress to VDD2, Mp1_dd has only about 0.8 V of
drive, since VDD2_E sits near 1.2 V (finding 22 of the design review).

The first attempt made the trigger PMOS wider, so that GC follows the pad
more closely during the rise.

Hand runs of the stress and stress_vdd2 decks at ss_hot, with the clamp as
its schematic (400 um in 4 um fingers) and every other block extracted, on
the revision that added Mclamp_dd (stress-path resistors 0.466 and 0.228 ohm):

.. list-table::
   :header-rows: 1

   * - Mp1
     - clamp_timer (V)
     - clamp_dd_timer (V)
   * - 28 um (as drawn)
     - -0.121
     - -0.277
   * - 40 um
     - -0.104
     - -0.267
   * - 48 um
     - -0.098
     -
   * - 80 um
     - -0.086
     -

A faster gate lowers the pad by nearly as much as it raises GC, because the
clamp then conducts earlier. Each step also adds Mp1's drain junction to the
pad and its off-current to the leakage with VDD2 off. Mp1 stays at 28 um.
