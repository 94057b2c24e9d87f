Pad stress at 0.3 A on the clamp alone, trigger input at 0 V
.include ../circuit/clamp.spice

* clamp with its trigger input held low
Xdut PAD VDD2_E 0 0 clamp
Vtrigger trigger_source 0 0
Rtrigger trigger_source VDD2_E 50

* gate monitor
XMmonitor 0 PAD 0 0 sg13_lv_nmos w=1u l=1u

* stress source
* The flat top lasts 2 ns after a 200 ps rise, and 0.3 A flows whenever the pad
* sits at 3 V.
Vstress stress_source 0 pulse(0 18 0.1n 0.2n 0.2n 2n 1)
Rstress stress_source PAD 50

.control
set num_threads=1
save v(PAD)

* Every node starts at 0 V, as on a discharged part.
tran 2p 4n uic

* pad peak, found by the post script
let pad_peak_v = v(PAD)
write peak.raw pad_peak_v
.endc
.end
