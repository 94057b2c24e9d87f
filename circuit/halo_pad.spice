* Per-pad part: protection, sampling switch and hold array of one pad
.include clamp.spice
.include detector.spice
.include bootswitch.spice
.include holdarray.spice

.subckt halo_pad PAD HOLD BOT PHI1 PHI1B PHI1E VDD2 VSS2

* protection
* Xclamp_dd returns a positive pad stress to VDD2 when VSS2 floats.
Xclamp pad_clamp vdd2_e clamp_source VSS2 clamp
Xclamp_dd pad_clamp_dd vdd2_e clamp_dd_source VSS2 clamp
Xdetector PAD VDD2 vdd2_e VSS2 detector

* sampling path
Xswitch PAD HOLD PHI1 PHI1B VDD2 VSS2 bootswitch
Xhold HOLD BOT PHI1E VSS2 holdarray

* stress path metal
* Extraction gives capacitance only, so the metal that carries the stress current
* stays here as resistors: the route estimate plus the clamp's drawn buses, at the
* maximum sheet resistance and with the metal's temperature coefficient. Each
* clamp's source returns through a resistor of its own, and the benches read each
* clamp's current in it. The pad-to-VDD2 clamp is the same cell, placed mirrored
* beside the first, so its metal is the same.
Rwire_pad PAD pad_clamp 0.457 tc1=3.5e-3  $ 0.45 route, 0.0065 TopMetal1 plate and drain strips
Rwire_source clamp_source VSS2 0.222 tc1=3.5e-3  $ 0.22 route, 0.0023 source strips and TopMetal1 plate
Rwire_pad_dd PAD pad_clamp_dd 0.457 tc1=3.5e-3
Rwire_source_dd clamp_dd_source VDD2 0.222 tc1=3.5e-3

* wiring between the blocks
Cwire_pad PAD VSS2 60f
Cwire_hold HOLD VSS2 20f
Cwire_bot BOT VSS2 20f

.ends halo_pad
