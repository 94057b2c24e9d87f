Clamp gate voltage for 0.3 A at 2.4 V drain
.include ../circuit/clamp.spice

* clamp block
* VDD2_E sits at the drain voltage, so Mp1 is off and the drain current is the clamp's own.
Xclamp drain detect 0 clamp
Vdrain drain 0 2.4
Vdetect detect 0 2.4

* gate drive
* The source sits directly on the clamp's internal gate net and overrides Mn1 and the
* hold-down resistor, so the bench follows whatever sizes the clamp block holds.
Vgate xclamp.gc 0 0

.control
set num_threads=1
save i(Vdrain) @n.xclamp.xmclamp.nsg13_lv_nmos[ids]

* gate voltage at 0.3 A
* The drain terminal current is used, since it holds the impact ionisation current
* that the device's ids leaves out at 2.4 V.
dc Vgate 0 3 2m
let drain_current = -i(Vdrain)
let vg_high = -1
meas dc vg_high when drain_current=0.3
if vg_high > 0
  echo "vg_03a_v = $&vg_high"
end

* device probe at 50 uA and 1.32 V
* The ramp benches read Mclamp's ids, which must match the terminal current there.
alter Vdrain 1.32
alter Vdetect 1.32
dc Vgate 0 1 1m
let drain_current = -i(Vdrain)
let device_current = @n.xclamp.xmclamp.nsg13_lv_nmos[ids]
let vg_low = -1
let probe_current = -1
meas dc vg_low when drain_current=50u
meas dc probe_current find device_current when drain_current=50u
if probe_current > 0
  let probe_error_pct = 100*abs(probe_current/50u - 1)
  echo "probe_error_pct = $&probe_error_pct"
end
.endc
.end
