# VDD2-state detector
load detector
units microns

source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

proc flip {name} {
    select cell $name
    sideways
    select clear
}

proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Wells are tied by hand, because NW2 holds three devices on one tie and a guard
# ring's Metal1 would close round each device's source and drain.
set pmos {nf 1 guard 0 viagate 0 viasrc 0 viadrn 0 conn_gates 0}

# NW2 row
# The gates sit on y = 1.5, but place centres a cell by its outline, which is
# uneven about the gate with a contact on one side only.
# Drains face left as drawn, so Mw_pad is flipped to put its source beside Mp2's.
place sg13g2::sg13_lv_pmos Mw_detect 1.5 1.435 w 0.3 l 0.13 {*}$pmos topc 1 botc 0
place sg13g2::sg13_lv_pmos Mp2 3.075 1.41 w 0.2 l 1 {*}$pmos topc 1 botc 0
place sg13g2::sg13_lv_pmos Mw_pad 4.65 1.435 w 0.3 l 0.13 {*}$pmos topc 1 botc 0
flip Mw_pad
rect nwell 0.7 0.2 5.45 1.9

# NW2 tie
rect nsd 1.115 0.5 5.035 0.8
rect metal1 1.115 0.52 5.035 0.78
rect nsc 1.185 0.57 4.965 0.73
rect metal1 1.115 0.52 1.375 1.485
rect metal1 4.775 0.52 5.035 1.485

# source and drain joints
rect metal1 1.625 1.325 2.485 1.485
rect metal1 3.665 1.325 4.525 1.485

# Mp3 in its own well
# Flipped as well, so that its drain sits beside the well tie. Its gate sits
# on y = 4.5.
place sg13g2::sg13_lv_pmos Mp3 4.025 4.565 w 1 l 0.13 {*}$pmos topc 0 botc 1
flip Mp3
rect nwell 3.3 3.75 5.3 5.45
rect nsd 4.7 4.095 5.0 5.095
rect metal1 4.15 4.165 5.0 5.025
rect nsc 4.77 4.165 4.93 5.025

# risers
rect metal1 1.37 1.695 1.63 2.5
rect metal1 1.93 1.325 2.18 3.1
rect metal1 2.95 1.645 3.2 4.6
rect metal1 2.95 4.165 3.9 4.6
rect metal1 3.9 1.325 4.15 3.795
rect metal1 4.52 1.695 4.78 4.165

# buses
rect metal2 0.2 2.2 4.2 2.5
rect metal2 0.2 2.8 6.29 3.1
rect metal2 0.2 3.4 3.25 3.7
cut via1 1.5 2.35
cut via1 4.025 2.35
cut via1 2.055 2.95
cut via1 4.65 2.95
cut via1 3.075 3.55

# VDD2_E up to the top plate
rect metal3 5.78 2.75 6.18 3.15
rect metal4 5.78 2.75 6.18 3.15
cut via2 5.98 2.95
cut via3 5.98 2.95
cut via4 5.98 2.95
rect metal5 5.67 2.64 6.29 3.26
rect via5 5.67 2.64 6.29 3.26
rect metal6 5.2 2.1 8.0 3.8

# timer capacitor
place sg13g2::cap_cmim Ce 14.17 7.67 w 14.14 l 14.14

# substrate tie
# Beside the devices, on the pins' edge. The capacitor's Metal5 plate is a pin
# of its own, RETURN, so the timer can return to either rail while the tie
# stays on VSS2.
rect psd 0.2 4.2 2.6 4.5
rect metal1 0.2 4.22 2.6 4.48
rect psc 0.27 4.27 2.53 4.43
rect metal2 0.2 4.2 0.8 4.5
cut via1 0.45 4.35

# labels
pin PAD metal2 0.2 2.2 0.6 2.5
pin VDD2_E metal2 0.2 2.8 0.6 3.1
pin VDD2 metal2 0.2 3.4 0.6 3.7
pin VSS2 metal2 0.2 4.2 0.6 4.5
rect metal5 8.25 4.9 8.75 5.4
pin RETURN metal5 8.25 4.9 8.75 5.4
box values 2.5um 0.52um 3.0um 0.78um
label nw2 c metal1

writeall force
gds write detector
quit -noprompt
