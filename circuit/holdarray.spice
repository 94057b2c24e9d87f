* Hold array with bottom-plate switch
.subckt holdarray HOLD BOT PHI1E VSS2

* hold capacitor C_H, 1 pF
* Every Metal5 plate of the array is HOLD, so each unit names its top plate first.
XCh1 BOT HOLD cap_cmim w=12.91u l=12.91u  $ four 250 fF units, the centre of the array
XCh2 BOT HOLD cap_cmim w=12.91u l=12.91u
XCh3 BOT HOLD cap_cmim w=12.91u l=12.91u
XCh4 BOT HOLD cap_cmim w=12.91u l=12.91u

* bottom-plate switch
XMb BOT PHI1E VSS2 VSS2 sg13_lv_nmos w=8u l=0.13u ng=2  $ about 30 ohm, so the track current leaves BOT within a few mV of VSS2

* The kit's MIM model has no plate-to-substrate part, so HOLD gets C_CM to
* ground, 3 pF. Without it the switch's gate swing pulls HOLD and BOT below VSS2,
* and Mb conducts backwards.
XCcm1 VSS2 HOLD cap_cmim w=12.91u l=12.91u  $ twelve 250 fF units hold the switch charge to about 20 mV, the ring round C_H
XCcm2 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm3 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm4 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm5 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm6 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm7 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm8 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm9 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm10 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm11 VSS2 HOLD cap_cmim w=12.91u l=12.91u
XCcm12 VSS2 HOLD cap_cmim w=12.91u l=12.91u

.ends holdarray
