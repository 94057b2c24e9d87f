Pad stress at 0.5 A, VDD2 floating
.param vstress=28.3 flat_top=2n run_stop=2.6n max_step=2p
.include stress_common.spice
.end
