* Pad-to-VSS2 clamp with its pad-supplied trigger inverter
.subckt clamp PAD VDD2_E CLAMP_SOURCE VSS2

* clamp device
* The source is a port of its own, so the top level can read Mclamp's current in
* its return resistor. The bulk is the VSS2 ring of substrate ties.
* The kit's model leaks less per um in narrow fingers, and more, not less, in longer
* channels, so the width is kept and the fingers halved for the second clamp's leakage.
XMclamp PAD gc CLAMP_SOURCE VSS2 sg13_lv_nmos w=400u l=0.13u ng=100  $ 0.3 A below 2.4 V at ss_hot; 4 um fingers leak 9.7 nA/um at ff_hot against 12.3 at 8 um

* trigger inverter
XMp1 gc VDD2_E PAD PAD sg13_lv_pmos w=28u l=0.13u ng=4  $ GC follows the pad within 80 ps under stress at ss_hot
XMn1 gc VDD2_E VSS2 VSS2 sg13_lv_nmos w=1u l=0.13u      $ holds GC low in use, small against Mp1 under stress

* gate hold-down
* With VDD2 off, a slow pad ramp leaves VDD2_E a threshold below the pad and Mn1 off,
* so Mp1 conducts weakly. This resistor sinks that current to keep the clamp off.
XRgc gc VSS2 VSS2 rppd w=0.5u l=1.7u  $ 1 kohm keeps GC below 0.1 V on a 1 us pad ramp

.ends clamp
