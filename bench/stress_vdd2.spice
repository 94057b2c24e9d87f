Pad stress at 0.3 A returned to VDD2, VSS2 floating
.param flat_top=2n run_stop=2.6n max_step=2p
.include stress_vdd2_common.spice
.end
