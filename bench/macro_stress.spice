Per-pad part alone, pad stress at 0.3 A with VDD2 floating
.include ../circuit/halo_pad.spice

* per-pad part and CDAC load
Xpad PAD HOLD BOT PHI1 PHI1B PHI1E VDD2 0 halo_pad
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* floating supply, discharged
Cvdd2 VDD2 0 10p

* phases held low, as by the unpowered phase generator
Rphi1 PHI1 0 50
Rphi1b PHI1B 0 50
Rphi1e PHI1E 0 50

* gate monitor
XMmonitor 0 PAD 0 0 sg13_lv_nmos w=1u l=1u

* stress source
* The flat top lasts 2 ns after a 200 ps rise; 18 V through 50 ohm gives 0.3 A
* with the pad near its limit.
Vstress stress_source 0 pulse(0 18 0.1n 0.2n 0.2n 2n 1)
Rstress stress_source PAD 50

.control
set num_threads=1
save v(PAD) v(VDD2) v(xpad.pad_clamp) v(xpad.clamp_source) @r.xpad.rwire_pad[i] @r.xpad.rwire_source[i]
* The run ends once the pulse has fallen at 2.5 ns.
tran 2p 2.6n uic

let pad_peak_v = v(PAD)
let vdd2_peak_v = v(VDD2)
write peak.raw pad_peak_v vdd2_peak_v

* stress-path resistances at this corner's temperature, read in the flat top
let pad_drop = 0
let pad_current = 0
let source_drop = 0
let source_current = 0
let pad_drop_wave = v(PAD) - v(xpad.pad_clamp)
meas tran pad_drop find pad_drop_wave at=1.5n
meas tran pad_current find @r.xpad.rwire_pad[i] at=1.5n
meas tran source_drop find v(xpad.clamp_source) at=1.5n
meas tran source_current find @r.xpad.rwire_source[i] at=1.5n
if pad_current > 0.1 & source_current > 0.1
  let rwire_pad_ohm = pad_drop/pad_current
  let rwire_source_ohm = source_drop/source_current
  print rwire_pad_ohm
  print rwire_source_ohm
else
  echo "error: less than 0.1 A in the clamp's path, so no resistance is printed"
end
.endc
.end
