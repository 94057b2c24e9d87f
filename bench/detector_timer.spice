Detector timer, VDD2 floating, pad stepped to 2 V
.include ../circuit/detector.spice

Xdut PAD VDD2 VDD2_E 0 0 detector

* floating supply, discharged
Cvdd2 VDD2 0 10p

* trigger inverter gate
* Mp1's gate sits over a channel at the pad's potential once the pad passes its
* threshold, so the load goes to PAD, where it also couples the edge into VDD2_E.
XCgate VDD2_E PAD cap_cmim w=5.35u l=5.35u  $ 43 fF, Mp1 42 fF and Mn1 1.4 fF of gate charge from 0 to 1 V at tt

* pad edge, 0 to 2 V in 200 ps from 50 ohm
Vpad pad_source 0 pwl(0 0 0.1n 0 0.3n 2)
Rpad pad_source PAD 50

.control
set num_threads=1
save v(PAD) v(VDD2_E)

* Every node starts at 0 V, as on a discharged part.
tran 2p 2.5n uic

* 2 ns after the edge ends
let detect_late = -1
let pad_late = -1
meas tran detect_late find v(VDD2_E) at=2.3n
meas tran pad_late find v(PAD) at=2.3n
if detect_late > 0
  echo "vdd2_e_v = $&detect_late"
end
if pad_late > 0
  echo "pad_v = $&pad_late"
end
.endc
.end
