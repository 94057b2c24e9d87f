* Non-overlapping phase generator for the sampling switch
.subckt phasegen CLK SAMPLE_EN PHI1 PHI1B PHI1E VDD2 VSS2

* clock gating
XMgp1 en_n CLK VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u
XMgp2 en_n SAMPLE_EN VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u
XMgn1 en_n CLK gate_mid VSS2 sg13_lv_nmos w=1u l=0.13u  $ series pair, doubled for a fast falling edge
XMgn2 gate_mid SAMPLE_EN VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u

* early phase for the bottom-plate switch
XMep PHI1E en_n VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ Mb's gate in about 50 ps
XMen PHI1E en_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u

* Delays come from long-channel inverters, each of which also drives 3 to
* 9 fF of risers and Metal3 track as drawn. The early gap is kept short, because
* BOT floats between Mb's and M_S's opening and follows the input's slope: as
* drawn it is 0.23 ns at ff_cold and 0.58 ns at ss_hot, and every other gap
* stays above 0.5 ns.
* enable delay, sets PHI1E ahead of PHI1
XMa1p en_a en_n VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.4u  $ delay stage
XMa1n en_a en_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.4u  $ falling edge of the early gap, against its wiring
XMa2p en_n_late en_a VDD2 VDD2 sg13_lv_pmos w=2u l=0.4u  $ rising edge of the early gap
XMa2n en_n_late en_a VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.4u
XMa3p en_late en_n_late VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u
XMa3n en_late en_n_late VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u

* PHI1 branch
XMr1p r1_mid en_n_late VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ series pair of the NOR
XMr2p r1 phi1b_late r1_mid VDD2 sg13_lv_pmos w=1u l=0.13u
XMr1n r1 en_n_late VSS2 VSS2 sg13_lv_nmos w=0.6u l=0.13u  $ early-gap path, doubled
XMr2n r1 phi1b_late VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XMs1p s1 r1 VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ early-gap path, doubled
XMs1n s1 r1 VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XMo1p PHI1 s1 VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ drives Mpd and the delay
XMo1n PHI1 s1 VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ PHI1 falls into the switch's discharge inverter

* PHI1B branch
XMr3p r2_mid en_late VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ series pair of the NOR
XMr4p r2 phi1_late r2_mid VDD2 sg13_lv_pmos w=1u l=0.13u
XMr3n r2 en_late VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XMr4n r2 phi1_late VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XMs2p s2 r2 VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.13u
XMs2n s2 r2 VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.13u
XMo2p PHI1B s2 VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ drives Moff2 in about 50 ps
XMo2n PHI1B s2 VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u

* non-overlap delay of PHI1
XMb1p phi1_a PHI1 VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.4u  $ delay stage
XMb1n phi1_a PHI1 VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.4u
XMb2p phi1_late phi1_a VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.4u  $ delay stage
XMb2n phi1_late phi1_a VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.4u

* non-overlap delay of PHI1B
XMc1p phi1b_a PHI1B VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.4u  $ delay stage
XMc1n phi1b_a PHI1B VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.4u
XMc2p phi1b_late phi1b_a VDD2 VDD2 sg13_lv_pmos w=0.5u l=0.4u  $ delay stage
XMc2n phi1b_late phi1b_a VSS2 VSS2 sg13_lv_nmos w=0.3u l=0.4u

.ends phasegen
