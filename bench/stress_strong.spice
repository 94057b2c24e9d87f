Pad stress at 0.5 A, VDD2 floating
.param vstress=28.3
.include stress_common.spice
.end
