First SAR trial after sampling 1.0 V, with the comparator side lifted
.include ../circuit/halo_cell.spice

* lift = 0 leaves the lift capacitor at VSS2, which shows the lost sample
.param lift=1

* cell
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell

* supply, up in 10 ns from an empty part
* The control logic's flip-flops leave the operating point without a solution at
* ss_cold, so this bench starts from zero and lets reset settle the logic.
Vvdd2 VDD2 0 pwl(0 0 10n {vdd})

* 1.0 V input
Vin pad_source 0 1.0
Rin pad_source PAD 200

* Three track phases, then the clock stays low for the conversion. Reset is
* released at 50 ns, so the track phase from 220 to 270 ns is sampled.
Vclk clk_source 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0 120n 0 120.1n {vdd} 170n {vdd}
+ 170.1n 0 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0)
Rclk clk_source CLK 50
Vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
Rreset reset_source RST_N 1k

* SAR side: 2 pF CDAC, its plate switches and the lift capacitor. Mid-scale is
* made as a SAR makes it, with the MSB half of the CDAC on VDD2 and the other
* half on VSS2.
XCdac_msb dac_msb BOT cap_cmim w=25.82u l=25.82u  $ MSB half, 1 pF
XCdac_rest dac_rest BOT cap_cmim w=25.82u l=25.82u  $ other half, 1 pF
XMtrack_msb_n dac_msb track HOLD 0 sg13_lv_nmos w=4u l=0.13u  $ plates to HOLD in track
XMtrack_msb_p dac_msb track_n HOLD VDD2 sg13_lv_pmos w=8u l=0.13u
XMtrack_rest_n dac_rest track HOLD 0 sg13_lv_nmos w=4u l=0.13u
XMtrack_rest_p dac_rest track_n HOLD VDD2 sg13_lv_pmos w=8u l=0.13u
XMmsb_up dac_msb convert_n VDD2 VDD2 sg13_lv_pmos w=8u l=0.13u  $ MSB half to VDD2 in the trial
XMrest_down dac_rest convert 0 0 sg13_lv_nmos w=0.5u l=0.13u  $ other half to VSS2, slower than the lift so that BOT never dips
XClift1 lift BOT cap_cmim w=12.91u l=12.91u  $ five 250 fF units, enough for a 0.46 V step down at ss
XClift2 lift BOT cap_cmim w=12.91u l=12.91u
XClift3 lift BOT cap_cmim w=12.91u l=12.91u
XClift4 lift BOT cap_cmim w=12.91u l=12.91u
XClift5 lift BOT cap_cmim w=12.91u l=12.91u
XMlift_p lift lift_in VDD2 VDD2 sg13_lv_pmos w=4u l=0.13u  $ lift driver
XMlift_n lift lift_in 0 0 sg13_lv_nmos w=2u l=0.13u

* SAR timing: plates off HOLD at 275 ns, then BOT lifted and the first
* trial at mid-scale from 276 ns
* M_S opens as its gate discharges after PHI1's fall, about 1.5 ns after CLK's
* fall at ss_hot, and the plates must stay on HOLD until then, so the SAR waits
* 5 ns.
Vtrack track 0 pwl(0 {vdd} 275n {vdd} 275.1n 0)
Vtrack_n track_n 0 pwl(0 0 275n 0 275.1n {vdd})
Vlift_in lift_in 0 pwl(0 {vdd} 276n {vdd} 276.1n {vdd*(1-lift)})
Vconvert convert 0 pwl(0 0 276n 0 276.1n {vdd})
Vconvert_n convert_n 0 pwl(0 {vdd} 276n {vdd} 276.1n 0)

.control
set num_threads=1
save v(BOT) v(HOLD) v(CLK)
tran 0.1n 400n uic

* lowest BOT in hold, and its drift over 100 ns once the trial has settled
meas tran bot_low min v(BOT) from=270.5n to=400n
meas tran bot_start find v(BOT) at=296n
meas tran bot_end find v(BOT) at=396n
let bot_drift = (bot_end - bot_start)*1e3
echo "bot_min_v = $&bot_low"
echo "bot_drift_mv = $&bot_drift"
.endc
.end
