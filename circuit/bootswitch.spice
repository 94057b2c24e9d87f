* Bootstrapped sampling switch
.subckt bootswitch PAD HOLD PHI1 PHI1B VDD2 VSS2

* sampling switch
XMs PAD gate HOLD VSS2 sg13_lv_nmos w=50u l=0.13u ng=10  $ Ron 22 ohm at 0.6 V and 8 ohm change over the input at ss_cold

* boost capacitor, 2 pF
XCb1 boost cbot cap_cmim w=18.26u l=18.26u  $ four 0.5 pF units give a boost ratio near 0.89
XCb2 boost cbot cap_cmim w=18.26u l=18.26u
XCb3 boost cbot cap_cmim w=18.26u l=18.26u
XCb4 boost cbot cap_cmim w=18.26u l=18.26u

* recharge in hold
XMchg VDD2 gate boost boost sg13_lv_pmos w=2u l=0.13u  $ refills C_B within a hold phase, also from empty
XMcbn cbot late VSS2 VSS2 sg13_lv_nmos w=4u l=0.13u  $ grounds C_B's bottom plate in well under 1 ns

* bottom plate to the input in track
XMin PAD gate cbot VSS2 sg13_lv_nmos w=4u l=0.13u  $ settles the bottom plate to the input in under 1 ns

* top plate to the gate in track
XMtop gate ptop boost boost sg13_lv_pmos w=1u l=0.13u  $ weaker than Moff, so that the gate discharge turns it off
XMpu ptop gate boost boost sg13_lv_pmos w=2u l=0.13u  $ weaker than Mpd at the start of track
XMpd ptop PHI1 cbot VSS2 sg13_lv_nmos w=2u l=0.13u  $ starts track by pulling Mtop's gate to the bottom plate
XMpb ptop gate cbot VSS2 sg13_lv_nmos w=0.3u l=0.13u  $ keeps Mtop's gate at the bottom plate once the gate is up

* gate discharge in hold
XMoff1 gate VDD2 off VSS2 sg13_lv_nmos w=10u l=0.13u ng=2  $ cascode, keeps Moff2's drain below VDD2
XMoff2 off PHI1B VSS2 VSS2 sg13_lv_nmos w=10u l=0.13u ng=2  $ gate node down in about 100 ps

* The bottom plate is grounded two gate delays after the gate discharge starts,
* so that Min is off by then and never shorts the pad to VSS2.
XMd1p late_n PHI1B VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.5u  $ long channel for about 100 ps at ff_cold
XMd1n late_n PHI1B VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.5u
XMd2p late late_n VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.5u  $ long channel, drives Mcbn's gate
XMd2n late late_n VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.5u

* The gate and boost nets are estimated wiring until the core is drawn.
Cwire_gate gate VSS2 15f
Cwire_boost boost VSS2 10f

.ends bootswitch
