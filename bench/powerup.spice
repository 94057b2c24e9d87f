Clamp current while VDD2 ramps up with the pad at 0.6 V
.include pad_at_rest.spice

* settling time before the ramp
.param settle_us=10

* per-pad part and CDAC load
Xdut PAD HOLD BOT VDD2 0 pad_at_rest
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* supply held at 0 V, then ramped to 1.32 V
Vsupply supply 0 pwl(0 0 {settle_us*1u} 0 {settle_us*1u + ramp_us*1u} 1.32)
Rsupply supply VDD2 1

* pad at 0.6 V from the start
Vpad pad_source 0 0.6
Rpad pad_source PAD 200

* times for the control block
.csparam ramp_start={settle_us*1u}
.csparam stop_time={settle_us*1u + ramp_us*1u + 2u}

.control
set num_threads=1
save v(xdut.xpad.xmacro.vdd2_e) v(xdut.xpad.xmacro.xclamp_gc) @r.xdut.xpad.rwire_source[i] @r.xdut.xpad.rwire_source_dd[i]

* The part starts empty with the pad at 0.6 V and VDD2 at 0 V. The pad's first
* edge fires the clamp briefly, so the run waits until VDD2_E has followed the
* pad through Mp2 and GC is back at VSS2, and the peak counts from the ramp.
tran 5n $&stop_time uic

* state at the start of the ramp
let vdd2_e_start = -1
let gc_start = -1
meas tran vdd2_e_start find v(xdut.xpad.xmacro.vdd2_e) at=$&ramp_start
meas tran gc_start find v(xdut.xpad.xmacro.xclamp_gc) at=$&ramp_start
if vdd2_e_start > -1
  echo "vdd2_e_start_v = $&vdd2_e_start"
end
if gc_start > -1
  echo "gc_start_v = $&gc_start"
end

* peak clamp currents from the start of the ramp, found by the post script
* Mclamp_dd's current reverses once VDD2 passes the pad, so its size is taken.
let ramp_window = time ge ramp_start
let clamp_peak_ua = 1e6*@r.xdut.xpad.rwire_source[i]*ramp_window
let clamp_dd_peak_ua = 1e6*abs(@r.xdut.xpad.rwire_source_dd[i])*ramp_window
write peak.raw clamp_peak_ua clamp_dd_peak_ua
.endc
.end
