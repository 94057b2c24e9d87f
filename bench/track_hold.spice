Track and hold of the cell, characterised for the real-number model
.include ../circuit/halo_cell.spice

* cell and CDAC load
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell
XCdac1 HOLD BOT cap_cmim w=25.82u l=25.82u  $ two 1 pF units
XCdac2 HOLD BOT cap_cmim w=25.82u l=25.82u

* supply, up in 10 ns from an empty part
Vvdd2 VDD2 0 pwl(0 0 10n {vdd})

* clock, track while high, rising at 20 ns + n x 100 ns
Vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Rclk clk_source CLK 50

* reset released at 50 ns, first track phase at 220 ns
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source RST_N 1k

* source through 200 ohm
* The boost capacitor charges while the phase generator holds, from the
* supply's rise on, so the first track phase already tracks in full. In periods
* 2 to 6 the source moves to a new level early in track and steps up by 20 mV
* 15 ns into track, so the step response gives tau and the held level gives
* pedestal and droop. Periods 7 and 8 ramp through the sampling instant at
* 11 mV/ns, up and then down, which places the sampling instant.
Vin pad_source 0 pwl(0 0.19
+ 235n 0.19 235.1n 0.21
+ 322n 0.21 323n 0.39 335n 0.39 335.1n 0.41
+ 422n 0.41 423n 0.59 435n 0.59 435.1n 0.61
+ 522n 0.61 523n 0.79 535n 0.79 535.1n 0.81
+ 622n 0.81 623n 0.99 635n 0.99 635.1n 1.01
+ 725n 1.01 725.1n 0.3 775.05n 0.85
+ 825n 0.85 875.05n 0.3)
Rin pad_source PAD 200

.control
set num_threads=1
save v(CLK) v(xdut.phi1e) v(xdut.phi1) v(HOLD) v(BOT) v(pad_source)
* A 0.2 ns step in place of 0.1 ns moved tau by 0.2% and the fitted sampling
* instant by 4 ps at tt, far inside the model's budget.
tran 0.1n 0.921u 0 0.2n uic

* vectors for the fit
let clk = v(CLK)
let phi1e = v(xdut.phi1e)
let phi1 = v(xdut.phi1)
let held = v(HOLD) - v(BOT)
let source = v(pad_source)
write track_hold.raw time clk phi1e phi1 held source
.endc
.end
