* halo-sampler analog input cell, top level
.include ../build/rtl/halo_ctrl.spice

.subckt halo_cell PAD HOLD BOT CLK RST_N VALID VDD2 VSS2

* protection
Xclamp pad_clamp vdd2_e vss_clamp clamp
Xdetector PAD VDD2 vdd2_e VSS2 detector

* sampling path
Xctrl CLK RST_N sample_en VALID VDD2 VSS2 halo_ctrl
Xphase CLK sample_en phi1 phi1b phi1e VDD2 VSS2 phasegen
Xswitch PAD HOLD phi1 phi1b VDD2 VSS2 bootswitch
Xhold HOLD BOT phi1e phi1b VDD2 VSS2 holdarray

* Clamp metal is an estimate until the core is drawn, and extraction gives no
* resistance, so the pad-to-clamp route and its VSS2 return stay here as resistors.
Rwire_pad PAD pad_clamp 0.45
Rwire_vss vss_clamp VSS2 0.22

* top-level wiring
Cwire_pad PAD VSS2 60f
Cwire_hold HOLD VSS2 20f
Cwire_bot BOT VSS2 20f

.ends halo_cell
