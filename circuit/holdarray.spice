* Hold array with bottom-plate switch
.subckt holdarray HOLD BOT PHI1E PHI1B VDD2 VSS2

* hold capacitor C_H, 1 pF
XCh1 HOLD BOT cap_cmim w=12.91u l=12.91u  $ four 250 fF units
XCh2 HOLD BOT cap_cmim w=12.91u l=12.91u
XCh3 HOLD BOT cap_cmim w=12.91u l=12.91u
XCh4 HOLD BOT cap_cmim w=12.91u l=12.91u

* bottom-plate switch
XMb BOT PHI1E VSS2 VSS2 sg13_lv_nmos w=8u l=0.13u ng=2  $ about 30 ohm, so the track current leaves BOT within a few mV of VSS2

* The kit's MIM model has no plate-to-substrate part, so HOLD gets C_CM to
* ground, 3 pF. Without it the switch's gate swing pulls HOLD and BOT below VSS2,
* and Mb conducts backwards.
XCcm1 HOLD VSS2 cap_cmim w=12.91u l=12.91u  $ twelve 250 fF units hold the switch charge to about 20 mV
XCcm2 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm3 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm4 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm5 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm6 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm7 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm8 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm9 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm10 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm11 HOLD VSS2 cap_cmim w=12.91u l=12.91u
XCcm12 HOLD VSS2 cap_cmim w=12.91u l=12.91u

.ends holdarray
