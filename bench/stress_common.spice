* Pad stress with VDD2 floating, shared by the stress decks
* The including deck sets the source voltage, vstress, the flat top's length,
* flat_top, the run's end, run_stop, and the largest time step, max_step.
.csparam flat_top={flat_top}
.csparam run_stop={run_stop}
.csparam max_step={max_step}
.include pad_at_rest.spice

* per-pad part and CDAC load
Xdut PAD HOLD BOT VDD2 0 pad_at_rest
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* floating supply, discharged
Cvdd2 VDD2 0 10p

* gate monitor
XMmonitor 0 PAD 0 0 sg13_lv_nmos w=1u l=1u

* reference clamp
* A second clamp, its drain held at 2.4 V and its gate ramped slowly, gives the gate
* voltage at which this corner's Mclamp carries 0.3 A. Mp1 stays off with VDD2_E at
* the drain, and the ramp's displacement current is well under 1 mA.
Xreference reference_drain reference_drain 0 0 clamp
Vreference_drain reference_drain 0 2.4
Vreference_gate xreference.gc 0 pwl(0 0 4n 3)

* stress source
* The source voltage sets the current that flows while the pad sits at its limit,
* (vstress - limit) / 50 ohm. The flat top lasts flat_top after a 200 ps rise.
Vstress stress_source 0 pulse(0 {vstress} 0.1n 0.2n 0.2n {flat_top} 1)
Rstress stress_source PAD 50

.control
set num_threads=1
save v(PAD) v(VDD2) v(xdut.xpad.xmacro.xclamp_gc) v(xreference.gc) i(vreference_drain)

* Every node starts at 0 V, as on a discharged part. The run ends at
* run_stop, no earlier than the end of the flat top, after every peak and
* window measured below.
tran 2p $&run_stop 0 $&max_step uic
let window_end = flat_top + 0.3n

* pad and VDD2 peaks, found by the post script
* Mclamp_dd fires too and charges VDD2, which every device on VDD2 then sees.
let pad_peak_v = v(PAD)
let vdd2_peak_v = v(VDD2)
write peak.raw pad_peak_v vdd2_peak_v

* clamp gate
* GC is judged from 0.2 ns after the pulse starts to the end of its flat top.
let gc_low = -1
meas tran gc_low min v(xdut.xpad.xmacro.xclamp_gc) from=0.3n to=$&window_end
if gc_low > 0
  echo "gc_min_v = $&gc_low"
end

* clamp timer margin
let reference_current = -i(vreference_drain)
let gate_needed = -1
meas tran gate_needed find v(xreference.gc) when reference_current=0.3 rise=last
if gc_low > 0
  if gate_needed > 0
    let margin = gc_low - gate_needed
    echo "gate_needed_v = $&gate_needed"
    echo "gc_margin_v = $&margin"
  end
end

* clamp gate once the pad has settled
* VDD2_E rises as Mp2 charges the timer capacitor, and with VDD2 through
* Mp3's source junction; this shows what is left of Mp1's drive late in the
* pulse.
let gc_late = -1
meas tran gc_late min v(xdut.xpad.xmacro.xclamp_gc) from=0.6n to=$&window_end
if gc_late > 0
  if gate_needed > 0
    let late_margin = gc_late - gate_needed
    echo "gc_late_margin_v = $&late_margin"
  end
end
.endc
