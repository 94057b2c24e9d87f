* Per-pad macro: every device of the protection, the switch and the hold array
.include clamp.spice
.include detector.spice
.include bootswitch.spice
.include holdarray.spice

.subckt halo_macro PAD PAD_CLAMP CLAMP_SOURCE PAD_CLAMP_DD CLAMP_DD_SOURCE HOLD BOT PHI1 PHI1B PHI1E VDD2 VSS2

* protection
* Each clamp's drain and source are pins of their own; the stress path's metal
* between them and PAD or the rails is a resistor in the level above.
* Each clamp's trigger has a detector of its own, whose timer capacitor returns
* to that clamp's return rail: the timer then runs against the rail that the
* stress returns to, and the other rail, floating, carries the other detector
* with it and keeps the other clamp off.
Xclamp PAD_CLAMP vdd2_e CLAMP_SOURCE VSS2 clamp
Xclamp_dd PAD_CLAMP_DD vdd2_e_dd CLAMP_DD_SOURCE VSS2 clamp
Xdetector PAD VDD2 vdd2_e VSS2 VSS2 detector
Xdetector_dd PAD VDD2 vdd2_e_dd VDD2 VSS2 detector

* sampling path
Xswitch PAD HOLD PHI1 PHI1B VDD2 VSS2 bootswitch
Xhold HOLD BOT PHI1E VSS2 holdarray

.ends halo_macro
