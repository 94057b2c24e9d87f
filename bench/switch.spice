Bootstrapped switch on-resistance and gate stress
.include ../circuit/bootswitch.spice
.include ../circuit/phasegen.spice
.include ../circuit/holdarray.spice

* supply, up in 10 ns from an empty part, and clock
* ngspice found this bench's operating point only through its transient
* fallback, which can leave the bootstrap latch unsettled, so the run starts
* from zero with the enable following the supply. The first track phase
* starts at 20 ns.
Vvdd2 vdd2 0 pwl(0 0 10n {vdd})
Vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 10n {vdd})
Ren en_src en 1k

* Input levels 0.2 to 1.0 V, one per clock period from 100 ns, then a
* full-scale sine from 700 ns for the gate stress.
Vlevel in_level 0 pwl(0 0.6 100n 0.6 100.1n 0.2 200n 0.2 200.1n 0.4 300n 0.4 300.1n 0.6
+ 400n 0.6 400.1n 0.8 500n 0.8 500.1n 1.0 600n 1.0 600.1n 0.6)
Vsine in_src in_level sin(0 0.4 4.84375meg 700n)
Rin in_src pad 200

* The test current enters HOLD during each track phase, +200 uA from 30 to
* 45 ns of the period and -200 uA from 45 to 60 ns, so no charge is left over.
Itest_plus 0 hold pulse(0 0.2m 30n 100p 100p 14.9n 100n)
Itest_minus 0 hold pulse(0 -0.2m 45n 100p 100p 14.9n 100n)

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
* Output starts at 15 ns, after the supply ramp and before the first clock
* edge, so the stress script sees every clock edge but not the ramp.
tran 50p 1.3u 15n uic

* every node for the device stress script
write stress.raw

* on-resistance at each input level
let drop = v(hold) - v(pad)
let ron = vector(5)
let k = 0
foreach start 100n 200n 300n 400n 500n
  meas tran drop_plus find drop at=$start+44n
  meas tran drop_minus find drop at=$start+59n
  let ron[k] = (drop_plus - drop_minus)/0.4m
  let k = k + 1
end
let ron_mid_ohm = ron[2]
let ron_delta_ohm = maximum(ron) - minimum(ron)
print ron_mid_ohm ron_delta_ohm

* on-resistance by input level, for the datasheet
let ron_0p2_ohm = ron[0]
let ron_0p4_ohm = ron[1]
let ron_0p6_ohm = ron[2]
let ron_0p8_ohm = ron[3]
let ron_1p0_ohm = ron[4]
print ron_0p2_ohm ron_0p4_ohm ron_0p6_ohm ron_0p8_ohm ron_1p0_ohm

* gate stress over the sine
let vgs = v(xswitch.gate) - v(pad)
let vgd = v(xswitch.gate) - v(hold)
meas tran vgs_peak max vgs from=15n to=1.3u
meas tran vgd_peak max vgd from=15n to=1.3u
echo "vgs_max_v = $&vgs_peak"
echo "vgd_max_v = $&vgd_peak"

* sampling delay, CLK falling to PHI1E falling
let half = v(vdd2)[length(v(vdd2)) - 1]/2
meas tran delay_s trig v(clk) val=$&half fall=3 targ v(phi1e) val=$&half fall=3
let delay_ns = delay_s*1e9
echo "sample_delay_ns = $&delay_ns"

* phase gaps: PHI1E ahead of PHI1, and PHI1/PHI1B non-overlap at both edges
meas tran early_s trig v(phi1e) val=$&half fall=3 targ v(phi1) val=$&half fall=3
meas tran gap_end_s trig v(phi1) val=$&half fall=3 targ v(phi1b) val=$&half rise=3
meas tran gap_start_s trig v(phi1b) val=$&half fall=3 targ v(phi1) val=$&half rise=3
let early_gap_ns = early_s*1e9
let overlap_gap_ns = min(gap_end_s, gap_start_s)*1e9
echo "early_gap_ns = $&early_gap_ns"
echo "overlap_gap_ns = $&overlap_gap_ns"

.endc
.end
