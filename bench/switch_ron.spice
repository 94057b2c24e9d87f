Bootstrapped switch alone, on-resistance at 0.6 V input
.include ../circuit/bootswitch.spice

* supply, up in 10 ns from an empty part
Vvdd2 vdd2 0 pwl(0 0 10n {vdd})

* non-overlapping phases, hold first, track from 50.5 ns of each period
Vphi1 phi1_src 0 pulse(0 {vdd} 50.5n 100p 100p 48.9n 100n)
Rphi1 phi1_src phi1 50
Vphi1b phi1b_src 0 pulse({vdd} 0 49.7n 100p 100p 50.3n 100n)
Rphi1b phi1b_src phi1b 50

* input
Vin in_src 0 0.6
Rin in_src pad 200

* The test current enters HOLD in the fourth track phase, after C_B has
* charged, +200 uA from 360 to 375 ns and -200 uA from 375 to 390 ns.
Itest_plus 0 hold pulse(0 0.2m 360n 100p 100p 14.9n 1u)
Itest_minus 0 hold pulse(0 -0.2m 375n 100p 100p 14.9n 1u)

* device under test and the sampling array as its load, 1 pF hold,
* 2 pF CDAC and 3 pF common mode
Xswitch pad hold phi1 phi1b vdd2 0 bootswitch
XChold hold 0 cap_cmim w=25.82u l=25.82u
XCdac1 hold 0 cap_cmim w=25.82u l=25.82u
XCdac2 hold 0 cap_cmim w=25.82u l=25.82u
XCcm1 hold 0 cap_cmim w=25.82u l=25.82u
XCcm2 hold 0 cap_cmim w=25.82u l=25.82u
XCcm3 hold 0 cap_cmim w=25.82u l=25.82u

.control
set num_threads=1
save v(pad) v(hold)
* The bootstrap latch starts from an empty part rather than from ngspice's
* fallback state.
tran 50p 400n uic

* A failed measure keeps the value set before it, and then nothing is printed.
let drop = v(hold) - v(pad)
let drop_plus = 1e3
let drop_minus = 1e3
meas tran drop_plus find drop at=374n
meas tran drop_minus find drop at=389n
if drop_plus < 1e2
  if drop_minus < 1e2
    let ron_mid_ohm = (drop_plus - drop_minus)/0.4m
    echo "ron_mid_ohm = $&ron_mid_ohm"
  end
end
.endc
.end
