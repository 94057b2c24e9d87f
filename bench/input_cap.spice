Pad input capacitance at 10 MHz in track and in hold
.include ../circuit/halo_cell.spice

* cell and CDAC load
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell
XCdac1 HOLD BOT cap_cmim w=25.82u l=25.82u  $ two 1 pF units
XCdac2 HOLD BOT cap_cmim w=25.82u l=25.82u

* supply, up in 10 ns from an empty part
Vvdd2 VDD2 0 pwl(0 0 10n {vdd})

* 20 mV test tone at 10 MHz on 0.6 V
Vin pad_source 0 sin(0.6 0.02 10meg)
Rin pad_source PAD 200

* clock
* Six sampling periods charge the boost capacitor, then the clock stops high
* from 620 ns to 1320 ns for the track reading and low after it for the hold
* reading.
Vclk clk_source 0 pwl(0 0
+ 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0
+ 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0 320n 0 320.1n {vdd} 370n {vdd} 370.1n 0
+ 420n 0 420.1n {vdd} 470n {vdd} 470.1n 0 520n 0 520.1n {vdd} 570n {vdd} 570.1n 0
+ 620n 0 620.1n {vdd} 1320n {vdd} 1320.1n 0)
Rclk clk_source CLK 50

* reset released at 50 ns
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source RST_N 1k

.control
set num_threads=1
save v(clk) v(PAD) i(vin)
* A 0.5 ns step reads both capacitances within 0.05% of a 0.1 ns one, at
* half the CPU time.
tran 0.5n 2.02u uic

* vectors for the post script, current into the pad
let clk = v(clk)
let pad = v(PAD)
let pad_current = -i(vin)
write input_cap.raw time clk pad pad_current
.endc
.end
