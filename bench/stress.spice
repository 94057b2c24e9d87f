Pad stress at 0.3 A, VDD2 floating
.param vstress=18
.include stress_common.spice
.end
