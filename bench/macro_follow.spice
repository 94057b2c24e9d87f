Per-pad part in hold, fraction of a HOLD step that BOT follows with Mb open
.include ../circuit/halo_pad.spice

* The switch is held open, so HOLD is driven from the source below alone.
Xpad pad hold bot phi1 phi1b phi1e vdd2 0 halo_pad
Vvdd2 vdd2 0 {vdd}
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vpad pad 0 0.6

.include follow_common.spice
.end
