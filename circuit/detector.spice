* VDD2-state detector for the clamp trigger
.subckt detector PAD VDD2 VDD2_E RETURN VSS2
* RETURN is the timer capacitor's lower plate, on the rail that the clamp it
* drives returns to. VSS2 is the substrate tie.

* pad-side charger
* Mp2 sits in a well of its own, held at the higher of PAD and VDD2_E. A well on VDD2_E
* would forward-bias Mp2's pad-side junction and charge VDD2_E within picoseconds under stress.
XMp2 VDD2_E VDD2 PAD nw2 sg13_lv_pmos w=0.2u l=1u  $ tens of uA under stress, far below Mp1, so a fast edge fires the clamp

* well select
XMw_pad nw2 VDD2_E PAD nw2 sg13_lv_pmos w=0.3u l=0.13u    $ carries only the well's junction charge
XMw_detect nw2 PAD VDD2_E nw2 sg13_lv_pmos w=0.3u l=0.13u $ carries only the well's junction charge

* supply-side charger
XMp3 VDD2_E PAD VDD2 VDD2_E sg13_lv_pmos w=1u l=0.13u  $ holds VDD2_E at VDD2 against junction leakage at 125 C

* timer capacitor
XCe VDD2_E RETURN cap_cmim w=14.14u l=14.14u  $ 0.3 pF, with Mp2's current keeps Mp1 on past the 2 ns pulse

.ends detector
