Clamp timer margins, second attempt
===================================

The trigger inverter was fed from the pad's landing through a pin of its own,
ahead of the 0.45 ohm route to the clamp's drain bus, so that GC no longer
loses the route's drop (about 0.15 V at 0.25 A). The clamp cell gained a
TRIGGER port for Mp1's source and well.

Hand runs as in the first attempt (ss_hot, clamp as its schematic, every
other block extracted):

.. list-table::
   :header-rows: 1

   * - Trigger feed and Mp1
     - clamp_timer (V)
     - clamp_dd_timer (V)
   * - from the drain bus, 40 um
     - -0.104
     - -0.267
   * - from the landing, 40 um
     - -0.065
     -
   * - from the landing, 80 um
     - -0.043
     - -0.214
   * - from the landing, 120 um
     - -0.038
     -

The pad peak fell from 2.28 to 2.05 V, so again most of what GC gained went
into a lower pad. The separate feed would add a pin to the clamp and a route
to the bond pad, and was not kept.
