Clamp current while VDD2 ramps up with the pad at 0.6 V
.include ../circuit/halo_cell.spice
.include ../circuit/clamp.spice
.include ../circuit/detector.spice
.include ../circuit/bootswitch.spice
.include ../circuit/phasegen.spice
.include ../circuit/holdarray.spice

* cell and CDAC load
Xdut PAD HOLD BOT CLK RST_N VALID VDD2 0 halo_cell
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* supply ramp from 0 to 1.32 V
Vsupply supply 0 pwl(0 0 1u 0 {1u + ramp_us*1u} 1.32)
Rsupply supply VDD2 1

* pad held at 0.6 V
Vpad pad_source 0 0.6
Rpad pad_source PAD 200

* control inputs held low
Vclk clk_source 0 0
Rclk clk_source CLK 50
Vreset reset_source 0 0
Rreset reset_source RST_N 50

* The control block cannot read a parameter, so this source carries the ramp length to it.
Vramp ramp_length 0 {ramp_us}
Rramp ramp_length 0 1meg

.control
set num_threads=1
save v(ramp_length) v(xdut.xclamp.gc) @n.xdut.xclamp.xmclamp.nsg13_lv_nmos[ids] @n.xdut.xclamp.xmclamp.nsg13_lv_nmos[vth]

* ramp from the operating point
* The transient starts from the computed operating point, with VDD2_E at the pad through
* Mp2. Starting at 0 V instead would fire Mp1 at once, which silicon never sees.
op
let ramp = v(ramp_length)
let stop_time = (ramp + 2)*1u
tran 1n $&stop_time

* peak clamp current, found by the post script, and gate headroom
let clamp_peak_ua = 1e6*@n.xdut.xclamp.xmclamp.nsg13_lv_nmos[ids]
write peak.raw clamp_peak_ua
let headroom = @n.xdut.xclamp.xmclamp.nsg13_lv_nmos[vth] - v(xdut.xclamp.gc)
let headroom_min = -1
meas tran headroom_min min headroom
if headroom_min > -1
  echo "gc_headroom_v = $&headroom_min"
end
.endc
.end
