* Bootstrapped sampling switch
.subckt bootswitch PAD HOLD PHI1 PHI1B VDD2 VSS2

* sampling switch
XMs PAD gate HOLD VSS2 sg13_lv_nmos w=50u l=0.13u ng=10  $ Ron 23 ohm at 0.6 V and 9 ohm change over the input at ss_cold

* boost capacitor, 2.05 pF
XCb1 boost cbot cap_cmim w=18.5u l=18.5u  $ four 0.51 pF units give a boost ratio near 0.89 with the 4 um Mchg
XCb2 boost cbot cap_cmim w=18.5u l=18.5u
XCb3 boost cbot cap_cmim w=18.5u l=18.5u
XCb4 boost cbot cap_cmim w=18.5u l=18.5u

* recharge in hold
XMchg VDD2 gate boost boost sg13_lv_pmos w=4u l=0.13u  $ brings boost down to VDD2 as fast as the gate falls, and refills C_B from empty
XMcbn cbot late VSS2 VSS2 sg13_lv_nmos w=4u l=0.13u  $ grounds C_B's bottom plate in well under 1 ns

* bottom plate to the input in track
XMin PAD gate cbot VSS2 sg13_lv_nmos w=4u l=0.13u  $ settles the bottom plate to the input in under 1 ns

* top plate to the gate in track
XMtop gate ptop boost boost sg13_lv_pmos w=1u l=0.13u  $ weaker than Moff, so that the gate discharge turns it off
XMpu ptop gate boost boost sg13_lv_pmos w=2u l=0.13u  $ weaker than Mpd at the start of track
XMpd ptop PHI1 cbot VSS2 sg13_lv_nmos w=2u l=0.13u  $ starts track by pulling Mtop's gate to the bottom plate
XMpb ptop gate cbot VSS2 sg13_lv_nmos w=0.3u l=0.13u  $ keeps Mtop's gate at the bottom plate once the gate is up

* gate discharge in hold
* The discharge starts from PHI1's fall, 0.4 to 0.6 ns ahead of PHI1B's rise.
* Until M_S opens, HOLD and the floating BOT follow the input, so on the
* steepest falling slope each 0.1 ns took BOT 1.2 mV lower.
XMinvp phi1_n PHI1 VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ Moff2's gate up in about 80 ps at ss_hot
XMinvn phi1_n PHI1 VSS2 VSS2 sg13_lv_nmos w=2u l=0.13u  $ as strong as Minvp, so that Moff2 lets go of the gate soon after PHI1 rises
XMoff1 gate VDD2 off VSS2 sg13_lv_nmos w=10u l=0.13u ng=2  $ cascode, keeps Moff2's drain below VDD2
XMoff2 off phi1_n VSS2 VSS2 sg13_lv_nmos w=10u l=0.13u ng=2  $ gate node down in about 100 ps

* Moff2 pulls the gate about 50 mV below VSS2 when it turns off. The dummy,
* switched the other way close behind it, puts that charge back.
XMoffd off compensate off VSS2 sg13_lv_nmos w=5u l=0.13u ng=2  $ half of Moff2, channel charge to one side
XMcp compensate phi1_n VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ dummy's edge within about 30 ps of Moff2's
XMcn compensate phi1_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u

* Moff2 and the dummy's inverter no longer load PHI1B, which then overshot
* VDD2 by 15 mV more, so a capacitor stands in for their gates.
XCphi PHI1B VSS2 cap_cmim w=3.8u l=3.8u  $ 22 fF, the gate capacitance of Moff2, Mcp and Mcn

* M_S's turn-off charge takes HOLD and BOT about 20 mV down in hold. Ckick
* returns about a quarter of it from phi1_n's rail-to-rail edge.
XCkick phi1_n HOLD cap_cmim w=4u l=4u  $ 24 fF, lifts HOLD and BOT by about 5 mV

* The bottom plate is grounded only once the gate discharge has turned Min
* off, so that the pad is never shorted to VSS2. It is released only once
* PHI1 has raised the gate, because a floating bottom plate is pulled about
* 0.3 V below VSS2 by the charge that the gate draws from C_B.
XMd1p late_n PHI1B VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u  $ with Cd1, about 120 ps at ff_cold
XMd1n late_n PHI1B VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XCd1 late_n VSS2 cap_cmim w=3u l=3u  $ 13 fF
XMr1p release_n PHI1 VDD2 VDD2 sg13_lv_pmos w=0.15u l=0.3u  $ weak into Cr1, so that the gate is up first
XMr1n release_n PHI1 VSS2 VSS2 sg13_lv_nmos w=0.15u l=0.3u
XCr1 release_n VSS2 cap_cmim w=4u l=4u  $ 24 fF, release 0.5 ns after PHI1 at ff_cold and 1.6 ns at ss_hot

* bottom-plate latch, set in hold and reset in track
XMq1p late late_n VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ raises Mcbn's gate and Cq in about 0.2 ns at ff_cold
XMq2p late late_inverse VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u
XMq1n late late_n late_stack VSS2 sg13_lv_nmos w=2u l=0.13u  $ series pair, holds late at VSS2 against Mcbn's kick
XMq2n late_stack late_inverse VSS2 VSS2 sg13_lv_nmos w=2u l=0.13u
XMi1p late_inverse release_n VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u  $ drives the latch's inner node only
XMi2p late_inverse late VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u
XMi1n late_inverse release_n inverse_stack VSS2 sg13_lv_nmos w=0.6u l=0.13u  $ series pair
XMi2n inverse_stack late VSS2 VSS2 sg13_lv_nmos w=0.6u l=0.13u

* Long-channel delay stages overshot VDD2 by up to 0.15 V through their own
* gate-drain capacitance, so the delays come from small devices into MIM
* loads, and the latch nodes carry loads of their own.
XCq late VSS2 cap_cmim w=7u l=7u  $ 73 fF, keeps the bottom plate's kick through Mcbn near 25 mV
XCi late_inverse VSS2 cap_cmim w=2u l=2u  $ 6 fF against the kick from late's edges

.ends bootswitch
