* Pad stress returned to VDD2 with VSS2 floating, shared by the decks of the
* stress to VDD2. The including deck sets the flat top's length, flat_top, the
* run's end, run_stop, and the largest time step, max_step.
.csparam flat_top={flat_top}
.csparam run_stop={run_stop}
.csparam max_step={max_step}
.include pad_at_rest.spice

* VDD2 is the simulator's ground here, and VSS2 a node of its own.
Xdut PAD HOLD BOT 0 VSS2 pad_at_rest
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* floating ground, discharged
Cvss2 VSS2 0 10p

* gate monitor, pad to VDD2
XMmonitor 0 PAD 0 0 sg13_lv_nmos w=1u l=1u

* reference clamp
* As in the stress to VSS2: drain at 2.4 V, gate ramped slowly, source and bulk
* on the return rail. Mclamp_dd's bulk sits on VSS2, which rises here, so the
* reference asks for more gate than the clamp needs.
Xreference reference_drain reference_drain 0 0 clamp
Vreference_drain reference_drain 0 2.4
Vreference_gate xreference.gc 0 pwl(0 0 4n 3)

* stress source
Vstress stress_source 0 pulse(0 18 0.1n 0.2n 0.2n {flat_top} 1)
Rstress stress_source PAD 50

.control
set num_threads=1
save v(PAD) v(VSS2) v(xdut.xpad.xmacro.xclamp_dd_gc) v(xreference.gc) i(vreference_drain)

* Every node starts at 0 V, as on a discharged part. The run ends at
* run_stop, no earlier than the end of the flat top.
tran 2p $&run_stop 0 $&max_step uic
let window_end = flat_top + 0.3n

* pad and VSS2 peaks against VDD2, found by the post script
let pad_peak_v = v(PAD)
let vss2_peak_v = v(VSS2)
write peak.raw pad_peak_v vss2_peak_v

* timer margin of the pad-to-VDD2 clamp, as for the stress to VSS2
let gc_low = -1
meas tran gc_low min v(xdut.xpad.xmacro.xclamp_dd_gc) from=0.3n to=$&window_end
let reference_current = -i(vreference_drain)
let gate_needed = -1
meas tran gate_needed find v(xreference.gc) when reference_current=0.3 rise=last
if gc_low > 0
  if gate_needed > 0
    let margin = gc_low - gate_needed
    echo "gc_dd_min_v = $&gc_low"
    echo "gc_dd_margin_v = $&margin"
  end
end

* clamp gate once the pad has settled
let gc_late = -1
meas tran gc_late min v(xdut.xpad.xmacro.xclamp_dd_gc) from=0.6n to=$&window_end
if gc_late > 0
  if gate_needed > 0
    let late_margin = gc_late - gate_needed
    echo "gc_dd_late_margin_v = $&late_margin"
  end
end
.endc
