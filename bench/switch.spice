Bootstrapped switch on-resistance and gate stress
.include ../circuit/bootswitch.spice
.include ../circuit/phasegen.spice
.include ../circuit/holdarray.spice

* supply and clock
Vvdd2 vdd2 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
Ven en_src 0 {vdd}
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
Xhold hold bot phi1e phi1b vdd2 0 holdarray
XCdac1 hold bot cap_cmim w=25.82u l=25.82u  $ CDAC load, two 1 pF units
XCdac2 hold bot cap_cmim w=25.82u l=25.82u

.control
set num_threads=1
save v(pad) v(hold) v(clk) v(phi1) v(phi1b) v(phi1e) v(vdd2) v(xswitch.gate)
save v(xswitch.boost) v(xswitch.cbot) v(xswitch.ptop) v(xswitch.off) v(xswitch.late_n) v(xswitch.late) v(xswitch.release_n) v(xswitch.late_inverse) v(xswitch.late_stack) v(xswitch.inverse_stack) v(xswitch.compensate)
tran 50p 1.3u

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
print ron
print ron_mid_ohm ron_delta_ohm

* gate stress over the sine
let vgs = v(xswitch.gate) - v(pad)
let vgd = v(xswitch.gate) - v(hold)
meas tran vgs_peak max vgs from=10n to=1.3u
meas tran vgd_peak max vgd from=10n to=1.3u
echo "vgs_max_v = $&vgs_peak"
echo "vgd_max_v = $&vgd_peak"

* sampling delay, CLK falling to PHI1E falling
let half = v(vdd2)[0]/2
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

* gate stress of every switch device
let gate = v(xswitch.gate)
let boost = v(xswitch.boost)
let cbot = v(xswitch.cbot)
let ptop = v(xswitch.ptop)
let off = v(xswitch.off)
let late_n = v(xswitch.late_n)
let late = v(xswitch.late)
let release_n = v(xswitch.release_n)
let late_inverse = v(xswitch.late_inverse)
let late_stack = v(xswitch.late_stack)
let inverse_stack = v(xswitch.inverse_stack)
let compensate = v(xswitch.compensate)

* Each device of the switch has a gate-source and a gate-drain pair here, in
* netlist order, so a device added to the switch needs its pair added too.
let ms_gs = gate - v(pad)
let ms_gd = gate - v(hold)
let chg_gs = gate - boost
let chg_gd = gate - v(vdd2)
let cbn_gs = late
let cbn_gd = late - cbot
let in_gs = gate - cbot
let in_gd = gate - v(pad)
let top_gs = ptop - boost
let top_gd = ptop - gate
let pu_gs = gate - boost
let pu_gd = gate - ptop
let pd_gs = v(phi1) - cbot
let pd_gd = v(phi1) - ptop
let pb_gs = gate - cbot
let pb_gd = gate - ptop
let off1_gs = v(vdd2) - off
let off1_gd = v(vdd2) - gate
let off2_gs = v(phi1b)
let off2_gd = v(phi1b) - off
let offd_gs = compensate - off
let offd_gd = compensate - off
let cp_gs = v(phi1b) - v(vdd2)
let cp_gd = v(phi1b) - compensate
let cn_gs = v(phi1b)
let cn_gd = v(phi1b) - compensate
let d1p_gs = v(phi1b) - v(vdd2)
let d1p_gd = v(phi1b) - late_n
let d1n_gs = v(phi1b)
let d1n_gd = v(phi1b) - late_n
let r1p_gs = v(phi1) - v(vdd2)
let r1p_gd = v(phi1) - release_n
let r1n_gs = v(phi1)
let r1n_gd = v(phi1) - release_n
let q1p_gs = late_n - v(vdd2)
let q1p_gd = late_n - late
let q2p_gs = late_inverse - v(vdd2)
let q2p_gd = late_inverse - late
let q1n_gs = late_n - late_stack
let q1n_gd = late_n - late
let q2n_gs = late_inverse
let q2n_gd = late_inverse - late_stack
let i1p_gs = release_n - v(vdd2)
let i1p_gd = release_n - late_inverse
let i2p_gs = late - v(vdd2)
let i2p_gd = late - late_inverse
let i1n_gs = release_n - inverse_stack
let i1n_gd = release_n - late_inverse
let i2n_gs = late
let i2n_gd = late - inverse_stack

* A failed measure keeps the -1 set before it, and then nothing is printed.
let stress_peak = 0
let stress_failed = 0
foreach swing ms_gs ms_gd chg_gs chg_gd cbn_gs cbn_gd in_gs in_gd top_gs top_gd pu_gs pu_gd pd_gs pd_gd pb_gs pb_gd off1_gs off1_gd off2_gs off2_gd offd_gs offd_gd cp_gs cp_gd cn_gs cn_gd d1p_gs d1p_gd d1n_gs d1n_gd r1p_gs r1p_gd r1n_gs r1n_gd q1p_gs q1p_gd q2p_gs q2p_gd q1n_gs q1n_gd q2n_gs q2n_gd i1p_gs i1p_gd i2p_gs i2p_gd i1n_gs i1n_gd i2n_gs i2n_gd
  let swing_size = abs($swing)
  let swing_peak = -1
  meas tran swing_peak max swing_size
  if swing_peak < 0
    let stress_failed = 1
  end
  if swing_peak > stress_peak
    let stress_peak = swing_peak
  end
end
let supply = -1
meas tran supply avg v(vdd2)
if supply <= 0
  let stress_failed = 1
end
if stress_failed = 0
  let boot_stress_ratio = stress_peak/supply
  echo "boot_stress_ratio = $&boot_stress_ratio"
end
.endc
.end
