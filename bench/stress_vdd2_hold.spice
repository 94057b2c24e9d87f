Pad stress at 0.3 A returned to VDD2, VSS2 floating, the flat top held for 10 ns
* Five times the specification's pulse: the trigger must hold the pad-to-VDD2
* clamp on while its timer runs. The run ends with the flat top. The solver's
* step may grow to 20 ps; against 2 ps the pad peak moved by under 0.3 mV at
* ss_hot and ff_cold.
.param flat_top=10n run_stop=10.3n max_step=20p
.include stress_vdd2_common.spice
.end
