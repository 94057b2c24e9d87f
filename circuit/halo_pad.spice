* Per-pad part: the drawn macro and the stress path's metal around it
.include halo_macro.spice

.subckt halo_pad PAD HOLD BOT PHI1 PHI1B PHI1E VDD2 VSS2

Xmacro PAD pad_clamp clamp_source pad_clamp_dd clamp_dd_source HOLD BOT PHI1 PHI1B PHI1E VDD2 VSS2 halo_macro

* stress path metal
* Extraction gives capacitance only, so the metal that carries the stress current
* stays here, as resistors between the macro's pins: the route estimate beyond
* the pins, the integrator's straps and the clamp's own buses, at the maximum
* sheet resistance and with the metal's temperature coefficient. Each clamp's
* source returns through a resistor of its own, and the benches read each
* clamp's current in it. The two clamps are mirror images, so their metal is
* the same.
Rwire_pad PAD pad_clamp 0.466 tc1=3.5e-3  $ 0.45 route, 0.0091 TopMetal2 strap (0.63 sq), 0.0065 drain bus and strips
Rwire_source clamp_source VSS2 0.223 tc1=3.5e-3  $ 0.22 route, 0.0008 TopMetal1 fill to the rail (0.04 sq), 0.0023 source strips and bus
Rwire_pad_dd PAD pad_clamp_dd 0.466 tc1=3.5e-3
Rwire_source_dd clamp_dd_source VDD2 0.223 tc1=3.5e-3

.ends halo_pad
