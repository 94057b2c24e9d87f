Clamp I-V and detector timer for the real-number model
.include ../circuit/clamp.spice
.include ../circuit/detector.spice

* clamp with its stress-path metal, trigger input at 0 V
Xclamp pad_clamp vdd2_e_low clamp_source 0 clamp
Rwire_pad PAD pad_clamp 0.457 tc1=3.5e-3
Rwire_source clamp_source 0 0.222 tc1=3.5e-3
Vtrigger vdd2_e_low 0 0
Ipad 0 PAD 0

* pad-to-VDD2 clamp with its stress-path metal, trigger input and bulk at 0 V,
* source returned to the VDD2 rail held at 0 V
Xclamp_dd pad_clamp_dd vdd2_e_low_dd clamp_dd_source 0 clamp
Rwire_pad_dd PAD_DD pad_clamp_dd 0.457 tc1=3.5e-3
Rwire_source_dd clamp_dd_source vdd2_return 0.222 tc1=3.5e-3
Vtrigger_dd vdd2_e_low_dd 0 0
Vreturn vdd2_return 0 0
Ipad_dd 0 PAD_DD 0

* detector with VDD2 floating and discharged, pad stepped to 2 V from 50 ohm
Xdetector detector_pad VDD2 VDD2_E 0 0 detector
Cvdd2 VDD2 0 10p
XCgate VDD2_E detector_pad cap_cmim w=5.35u l=5.35u  $ Mp1's gate, as in the detector's own bench
Vpad pad_source 0 pwl(0 0 0.1n 0 0.3n 2)
Rpad pad_source detector_pad 50

.control
set num_threads=1

* static clamp I-V, Mp1 fully on
dc Ipad 0 0.5 0.5m
let clamp_v = v(PAD)
write clamp_iv.raw clamp_v

* static I-V of the pad-to-VDD2 clamp, pad against the VDD2 rail
dc Ipad_dd 0 0.5 0.5m
let clamp_v = v(PAD_DD) - v(vdd2_return)
write clamp_dd_iv.raw clamp_v

* timer, every node from 0 V
tran 2p 2.5n uic
let pad_v = v(detector_pad)
let vdd2_e = v(VDD2_E)
write detector.raw time pad_v vdd2_e
.endc
.end
