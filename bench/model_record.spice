Whole-cell record for the real-number model, a full-scale sine at 7/16 of the clock
.include ../circuit/halo_cell.spice

* cell and CDAC load
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell
XCdac1 HOLD BOT cap_cmim w=25.82u l=25.82u  $ two 1 pF units
XCdac2 HOLD BOT cap_cmim w=25.82u l=25.82u

* supply, up in 10 ns from an empty part
* The operating point of the whole cell is marginal at ss_cold, where the control
* logic's flip-flops and the clamp's nodes carry almost no current, so the run
* starts from zero and the eight discarded samples cover the start-up.
Vvdd2 VDD2 0 pwl(0 0 10n {vdd})

* 0.8 Vpp around 0.6 V at 7/16 x 10 MHz
* Sixteen samples of a tone at 7/16 of the clock fall on sixteen evenly spaced
* phases of the sine, so they meet its steepest slope within 11 degrees.
Vin pad_source 0 sin(0.6 0.4 4.375meg)
Rin pad_source PAD 200

* clock, track while high
Vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_source CLK 50

* Reset is released at 50 ns, so SAMPLE_EN rises at the clock's fall at
* 170 ns, the first whole track phase starts at 220 ns, and 8 + 16 samples
* end by 2.62 us.
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source RST_N 1k

.control
set num_threads=1
save v(clk) v(hold) v(bot) v(xdut.sample_en)
* The step is left to the solver, up to 1 ns: at tt the 16 held samples came
* within 10 uV of those of a 0.1 ns step, and those of a 0.2 ns step within 14 uV.
tran 0.2n 2.63u 0 1n uic

* vectors for the post script
let clk = v(clk)
let held = v(hold) - v(bot)
let enable = v(xdut.sample_en)
write model_record.raw time clk held enable
.endc
.end
