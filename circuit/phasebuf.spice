* Phase buffer, one matched pair of drivers for each phase
.subckt phasebuf PHI1 PHI1B PHI1E PHI1_P PHI1B_P PHI1E_P PHI1_N PHI1B_N PHI1E_N VDD2 VSS2

* The output stages are the phase generator's own for the same loads, so the
* phases keep its edges. Edge times are 10 to 90 % at tt, extracted, with each
* output on its switch or hold array and 10 fF of route.

* PHI1E, P side
XMe1p_p phi1e_mid_p PHI1E VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ first stage, 3 fF on the phase generator's output for each side
XMe1n_p phi1e_mid_p PHI1E VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ 2:1 against Me1p, as in the phase generator
XMe2p_p PHI1E_P phi1e_mid_p VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ the phase generator's Mep, rises in 114 ps into Mb's 12 fF gate
XMe2n_p PHI1E_P phi1e_mid_p VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ the phase generator's Men, falls in 104 ps

* PHI1E, N side
XMe1p_n phi1e_mid_n PHI1E VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ as Me1p_p
XMe1n_n phi1e_mid_n PHI1E VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ as Me1n_p
XMe2p_n PHI1E_N phi1e_mid_n VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ as Me2p_p
XMe2n_n PHI1E_N phi1e_mid_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ as Me2n_p

* PHI1, P side
XMa1p_p phi1_mid_p PHI1 VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ first stage, 3 fF on the phase generator's output for each side
XMa1n_p phi1_mid_p PHI1 VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ 2:1 against Ma1p, as in the phase generator
XMa2p_p PHI1_P phi1_mid_p VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ the phase generator's Mo1p, rises in 219 ps into the switch's 14 fF of gates
XMa2n_p PHI1_P phi1_mid_p VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ the phase generator's Mo1n, falls in 97 ps into the switch's discharge inverter

* PHI1, N side
XMa1p_n phi1_mid_n PHI1 VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ as Ma1p_p
XMa1n_n phi1_mid_n PHI1 VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ as Ma1n_p
XMa2p_n PHI1_N phi1_mid_n VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ as Ma2p_p
XMa2n_n PHI1_N phi1_mid_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ as Ma2n_p

* PHI1B, P side
XMb1p_p phi1b_mid_p PHI1B VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ first stage, 3 fF on the phase generator's output for each side
XMb1n_p phi1b_mid_p PHI1B VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ 2:1 against Mb1p, as in the phase generator
XMb2p_p PHI1B_P phi1b_mid_p VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ the phase generator's Mo2p, rises in 151 ps into the switch's Cphi and delay gates
XMb2n_p PHI1B_P phi1b_mid_p VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ the phase generator's Mo2n, falls in 142 ps

* PHI1B, N side
XMb1p_n phi1b_mid_n PHI1B VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u  $ as Mb1p_p
XMb1n_n phi1b_mid_n PHI1B VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u  $ as Mb1n_p
XMb2p_n PHI1B_N phi1b_mid_n VDD2 VDD2 sg13_lv_pmos w=2u l=0.13u  $ as Mb2p_p
XMb2n_n PHI1B_N phi1b_mid_n VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u  $ as Mb2n_p

.ends phasebuf
