bootstrap_stress, third attempt
===============================

Change: the latch output load became 73 fF with a 2 um series pull-down, which
holds the bottom plate's kick through Mcbn near 25 mV.

Result at the five corners (switch bench): 1.019 to 1.028 x VDD2 on the
schematic. Once the switch was drawn, the same circuit extracted gave 1.048 to
1.058 x VDD2, worst at ss_cold, with the largest swings at Mchg's and Mpu's gate
against boost at the end of track and at the latch's delay devices Mi1n and
Mi1p at every track start.
