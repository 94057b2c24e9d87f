Per-pad part in hold, PAD's coupling to HOLD and to BOT
.include ../circuit/halo_pad.spice

Xpad PAD HOLD BOT PHI1 PHI1B PHI1E VDD2 0 halo_pad

* supply and phases, static in hold
Vvdd2 VDD2 0 {vdd}
Vphi1 PHI1 0 0
Vphi1b PHI1B 0 {vdd}
Vphi1e PHI1E 0 0

* HOLD and BOT held at their levels for a mid-scale sample
Vhold HOLD 0 0.6
Vbot BOT 0 0

* pad ramp, 0.8 V in 100 ns
Vpad PAD 0 pwl(0 0.2 20n 0.2 120n 1.0 140n 1.0)

.control
set num_threads=1
save i(vhold) i(vbot)
tran 0.1n 140n

* The ramp's displacement current flows into each held source, so its mean
* over the middle of the ramp over the slope is the coupling.
let hold_current = 0
let bot_current = 0
meas tran hold_current avg i(vhold) from=40n to=100n
meas tran bot_current avg i(vbot) from=40n to=100n
let slope = 0.8/100n
let pad_hold_ff = 1e15*hold_current/slope
let pad_bot_ff = 1e15*bot_current/slope
* The extraction may hold no capacitor at all from PAD to BOT, so BOT's figure
* can be zero to rounding and is printed as it comes.
if pad_hold_ff > 0
  print pad_hold_ff
  print pad_bot_ff
else
  echo "error: no displacement current into HOLD, so no coupling is printed"
end
.endc
.end
