* Per-pad part with the phase generator at rest, for the protection decks
.include ../circuit/halo_pad.spice
.include ../circuit/phasegen.spice

.subckt pad_at_rest PAD HOLD BOT VDD2 VSS2

Xpad PAD HOLD BOT phi1 phi1b phi1e VDD2 VSS2 halo_pad
Xphase CLK sample_en phi1 phi1b phi1e VDD2 VSS2 phasegen

* phase routes, as in halo_cell
Cwire_phi1 phi1 VSS2 10f
Cwire_phi1b phi1b VSS2 10f
Cwire_phi1e phi1e VSS2 10f

* clock and logic at rest
* The control logic is left out. In reset its flip-flops pull SAMPLE_EN to
* VSS2, which keeps the phase generator, the switch and the array in hold, so
* a resistor to VSS2 takes the logic's place here.
Rclk CLK VSS2 50
Rsample_en sample_en VSS2 1k

.ends pad_at_rest
