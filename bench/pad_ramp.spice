Clamp current while the pad ramps up with VDD2 at 0 V
.include pad_at_rest.spice

* per-pad part and CDAC load
Xdut PAD HOLD BOT VDD2 0 pad_at_rest
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* supply held at 0 V
Vsupply supply 0 0
Rsupply supply VDD2 1

* pad ramp from 0 to 1.32 V
* Every node is at 0 V before the ramp, which is already the part's DC state,
* so the ramp starts at 10 ns.
Vpad pad_source 0 pwl(0 0 10n 0 {10n + ramp_us*1u} 1.32)
Rpad pad_source PAD 200

* step and run length for the control block
* The clamp currents overshoot in the first nanosecond of the 1 us ramp, which
* takes a 1 ns step to read, and settle within 0.2 us of the ramp's end. The
* 10 us ramp runs with a 5 ns step.
.csparam step_time={max(1n, 0.5n*ramp_us)}
.csparam stop_time={ramp_us*1u + 0.31u}

.control
set num_threads=1
save v(xdut.xpad.xmacro.xclamp_gc) @r.xdut.xpad.rwire_source[i] @r.xdut.xpad.rwire_source_dd[i]

* ramp from a discharged part
tran $&step_time $&stop_time uic

* peak clamp currents, found by the post script
let clamp_peak_ua = 1e6*@r.xdut.xpad.rwire_source[i]
let clamp_dd_peak_ua = 1e6*abs(@r.xdut.xpad.rwire_source_dd[i])
write peak.raw clamp_peak_ua clamp_dd_peak_ua

* clamp gate
let gc_max = -1
meas tran gc_max max v(xdut.xpad.xmacro.xclamp_gc)
if gc_max > -1
  echo "gc_peak_v = $&gc_max"
end
.endc
.end
