bootstrap_stress, second attempt
================================

Change: the dummy on Moff2's drain got a fast inverter of its own, and the
bottom-plate latch's output a 37 fF load.

Result at the five corners (switch bench, schematic): 1.029 to 1.033 x VDD2.
