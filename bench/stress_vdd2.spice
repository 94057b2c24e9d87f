Pad stress at 0.3 A returned to VDD2, VSS2 floating
.param flat_top=2n run_stop=2.6n
.include stress_vdd2_common.spice
.end
