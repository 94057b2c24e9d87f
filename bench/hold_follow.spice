Hold array, fraction of a HOLD step that BOT follows with Mb open
.include ../circuit/holdarray.spice

Xhold hold bot phi1e 0 holdarray

.include follow_common.spice
.end
