Phase generator gaps with the switch and the hold array as loads
.include ../circuit/phasegen.spice
.include ../circuit/bootswitch.spice
.include ../circuit/holdarray.spice

* supply, up in 10 ns from an empty part
Vvdd2 vdd2 0 pwl(0 0 10n {vdd})

* clock, track while high, and sampling enabled with the supply
Vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 10n {vdd})
Ren en_src en 1k

* input at mid-range
Vin in_src 0 0.6
Rin in_src pad 200

* device under test and its loads
Xphase clk en phi1 phi1b phi1e vdd2 0 phasegen
Xswitch pad hold phi1 phi1b vdd2 0 bootswitch
Xhold hold bot phi1e 0 holdarray
XCdac1 hold bot cap_cmim w=25.82u l=25.82u  $ CDAC load, two 1 pF units
XCdac2 hold bot cap_cmim w=25.82u l=25.82u

* phase routes, estimated as in the top level
Cwire_phi1 phi1 0 10f
Cwire_phi1b phi1b 0 10f
Cwire_phi1e phi1e 0 10f

.control
set num_threads=1
save v(vdd2) v(phi1) v(phi1b) v(phi1e)
tran 5p 500n 0 50p uic

* The gaps are taken in the fifth period, from its rise at 420 ns, once C_B
* has settled. A failed measure keeps the value set before it, and then
* nothing is printed.
meas tran supply find v(vdd2) at=410n
let half = supply/2
let early_s = 1
let gap_start_s = 1
let gap_end_s = 1

* PHI1E ahead of PHI1
meas tran early_s trig v(phi1e) val=$&half fall=1 td=465n targ v(phi1) val=$&half fall=1 td=465n

* PHI1 and PHI1B apart at both edges
meas tran gap_start_s trig v(phi1b) val=$&half fall=1 td=415n targ v(phi1) val=$&half rise=1 td=415n
meas tran gap_end_s trig v(phi1) val=$&half fall=1 td=465n targ v(phi1b) val=$&half rise=1 td=465n

if early_s < 1e-6
  let early_gap_ns = early_s*1e9
  echo "early_gap_ns = $&early_gap_ns"
end
if gap_start_s < 1e-6
  if gap_end_s < 1e-6
    let overlap_gap_ns = min(gap_start_s, gap_end_s)*1e9
    echo "overlap_gap_ns = $&overlap_gap_ns"
  end
end
.endc
.end
