bootstrap_stress, first attempt
===============================

Before any attempt the largest gate-source or gate-drain voltage in the
bootstrapped switch reached 1.105 to 1.213 x VDD2 over the five corners
(switch bench, schematic with estimated wire loads).

Change: C_B's floating bottom plate was pulled about 0.3 V below VSS2 at the
start of track by the charge that the gate draws from C_B, so a latch now keeps
the bottom plate grounded until about 0.5 ns after PHI1 rises (1.6 ns at
ss_hot). The long-channel delay inverters, which overshot the rails by 0.1 to
0.23 V through their own gate-drain capacitance, became small devices into MIM
loads, and a half-size dummy on Moff2's drain cancels the 50 mV kick below
VSS2 when Moff2 turns off.

Result at the five corners (switch bench, schematic): 1.038 to 1.049 x VDD2.
