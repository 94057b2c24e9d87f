* halo-sampler differential input cell, top level
.include ../build/rtl/halo_ctrl.spice
.include halo_pad.spice
.include phasegen.spice
.include phasebuf.spice

.subckt halo_diff PAD_P PAD_N HOLD_P BOT_P HOLD_N BOT_N CLK RST_N VALID VDD2 VSS2

* pads
Xpad_p PAD_P HOLD_P BOT_P phi1_p phi1b_p phi1e_p VDD2 VSS2 halo_pad
Xpad_n PAD_N HOLD_N BOT_N phi1_n phi1b_n phi1e_n VDD2 VSS2 halo_pad

* phases
* One phase generator serves both sides, so the two sampling instants differ
* only by the spread of the buffer's drivers, the switches and the arrays.
Xctrl CLK RST_N sample_en VALID VDD2 VSS2 halo_ctrl
Xphase CLK sample_en phi1 phi1b phi1e VDD2 VSS2 phasegen
Xbuffer phi1 phi1b phi1e phi1_p phi1b_p phi1e_p phi1_n phi1b_n phi1e_n VDD2 VSS2 phasebuf

* phase routes
* The buffer sits beside the phase generator on the axis between the two
* pads, so each side's route is the single-ended cell's.
Cwire_phi1 phi1 VSS2 5f
Cwire_phi1b phi1b VSS2 5f
Cwire_phi1e phi1e VSS2 5f
Cwire_phi1_p phi1_p VSS2 10f
Cwire_phi1b_p phi1b_p VSS2 10f
Cwire_phi1e_p phi1e_p VSS2 10f
Cwire_phi1_n phi1_n VSS2 10f
Cwire_phi1b_n phi1b_n VSS2 10f
Cwire_phi1e_n phi1e_n VSS2 10f

.ends halo_diff
