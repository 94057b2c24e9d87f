Bootstrap start-up from an empty supply with a 1.0 V input
.include ../circuit/halo_cell.spice

* cell and CDAC load
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell
XCdac1 HOLD BOT cap_cmim w=25.82u l=25.82u  $ two 1 pF units
XCdac2 HOLD BOT cap_cmim w=25.82u l=25.82u

* supply ramp from 0 V in 1 us
Vvdd2 VDD2 0 pwl(0 0 1u {vdd})

* 1.0 V input
Vin pad_source 0 1.0
Rin pad_source PAD 200

* clock, track while high
Vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_source CLK 50

* Reset is released at 1.2 us, 0.2 us after VDD2 is up, and the sixteen
* samples that the post script reads end by 2.82 us.
Vreset reset_source 0 pwl(0 0 1.2u 0 1.2001u {vdd})
Rreset reset_source RST_N 1k

.control
set num_threads=1
save v(clk) v(hold) v(bot) v(rst_n)

* Every node starts empty, C_B included, as on a real power-up. The step is
* left to the solver, up to 1 ns: at tt the held samples came within 2 uV of
* those of a 0.2 ns step, at 40% of the timepoints.
tran 1n 2.83u uic

* vectors for the post script
let held = v(hold) - v(bot)
let rst_n = v(rst_n)
let clk = v(clk)
write startup.raw time clk held rst_n
.endc
.end
