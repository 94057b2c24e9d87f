Pad stress at 0.3 A, VDD2 floating, the flat top held for 10 ns
* Five times the specification's pulse: the trigger must hold the clamp on
* while its timer runs. The run ends with the flat top.
.param vstress=18 flat_top=10n run_stop=10.3n
.include stress_common.spice
.end
