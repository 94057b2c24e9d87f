* halo-sampler analog input cell, top level
.include ../build/rtl/halo_ctrl.spice
.include halo_pad.spice
.include phasegen.spice

.subckt halo_cell PAD HOLD BOT CLK RST_N VALID VDD2 VSS2

* pad
Xpad PAD HOLD BOT phi1 phi1b phi1e VDD2 VSS2 halo_pad

* phases
Xctrl CLK RST_N sample_en VALID VDD2 VSS2 halo_ctrl
Xphase CLK sample_en phi1 phi1b phi1e VDD2 VSS2 phasegen

* phase routes to the switch and the array
Cwire_phi1 phi1 VSS2 10f
Cwire_phi1b phi1b VSS2 10f
Cwire_phi1e phi1e VSS2 10f

.ends halo_cell
