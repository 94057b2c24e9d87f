Differential sampling of a full-scale sine at 15/32 of the clock
.include ../circuit/halo_diff.spice

* cell and CDAC loads
Xdut PAD_P PAD_N HOLD_P BOT_P HOLD_N BOT_N CLK RST_N VALID VDD2 0 halo_diff
XCdac_p1 HOLD_P BOT_P cap_cmim w=25.82u l=25.82u  $ two 1 pF units a side
XCdac_p2 HOLD_P BOT_P cap_cmim w=25.82u l=25.82u
XCdac_n1 HOLD_N BOT_N cap_cmim w=25.82u l=25.82u
XCdac_n2 HOLD_N BOT_N cap_cmim w=25.82u l=25.82u

* supply, up in 10 ns from an empty part
Vvdd2 VDD2 0 pwl(0 0 10n {vdd})

* 0.8 Vpp on each pad in antiphase around 0.6 V, 15/32 x 10 MHz
Vin_p pad_p_source 0 sin(0.6 0.4 4.6875meg 0 0 0)
Vin_n pad_n_source 0 sin(0.6 0.4 4.6875meg 0 0 180)
Rin_p pad_p_source PAD_P 200
Rin_n pad_n_source PAD_N 200

* clock, track while high
Vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_source CLK 50

* Reset is released at 50 ns, so the first whole track phase starts at 220 ns,
* and 8 + 32 samples end by 4.22 us.
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source RST_N 1k

.control
set num_threads=1
save v(clk) v(hold_p) v(bot_p) v(hold_n) v(bot_n) v(xdut.sample_en) i(vvdd2)
+ v(xdut.phi1_p) v(xdut.phi1b_p) v(xdut.phi1e_p) v(xdut.phi1_n) v(xdut.phi1b_n) v(xdut.phi1e_n)
* The step is left to the solver, up to 1 ns: at tt the differential held
* samples came within 21 uV of those of a 0.1 ns step, and those of a 0.2 ns
* step within 25 uV.
tran 0.2n 4.23u 0 1n uic

* vectors for the post script
let clk = v(clk)
let held_p = v(hold_p) - v(bot_p)
let held_n = v(hold_n) - v(bot_n)
let enable = v(xdut.sample_en)
let vdd2_ua = -i(vvdd2)*1e6
let phi1_p = v(xdut.phi1_p)
let phi1b_p = v(xdut.phi1b_p)
let phi1e_p = v(xdut.phi1e_p)
let phi1_n = v(xdut.phi1_n)
let phi1b_n = v(xdut.phi1b_n)
let phi1e_n = v(xdut.phi1e_n)
write diff_sample.raw time clk held_p held_n enable vdd2_ua phi1_p phi1b_p phi1e_p phi1_n phi1b_n phi1e_n
.endc
.end
