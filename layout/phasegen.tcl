# Non-overlapping phase generator
load phasegen
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

# Every ring's outer bottom edge sits at y = 0, and every net runs in a Metal3
# track of the channel above the row. The row holds three groups, the gating
# and enable delay, the PHI1 branch and the PHI1B branch, each with its NMOS
# and PMOS side by side. The groups alternate in order, so that neighbouring
# PMOS share one well and neighbouring NMOS one VSS2 rail.

# The delay stages drive little more than their next gates, so the risers
# and tracks set much of their delay. Nets of different groups therefore
# share a track height where their spans do not meet, the tracks sit 1 um
# apart, and the delay nets take the lowest ones. A reordered row can make two
# spans on one height meet, which LVS shows as a short.
set track_y [dict create \
    en_a 4.5 phi1_a 4.5 phi1b_a 4.5 \
    en_n 5.5 s1 5.5 s2 5.5 \
    PHI1E 6.5 r1 6.5 r2 6.5 \
    en_n_late 7.5 r2_mid 7.5 \
    gate_mid 8.5 phi1_late 8.5 \
    CLK 9.5 phi1b_late 9.5 \
    en_late 10.5 \
    SAMPLE_EN 11.5 PHI1 11.5 PHI1B 11.5 \
    r1_mid 12.5 \
    VDD2 13.5 \
    VSS2 14.5]
set track_width [dict create]
set track_x [dict create]
set rail_bottom -1.25
set rail_top -0.25
set rail_y -0.75

# Devices of one side of a group, left to right. A 0.3 um strip that goes up
# reaches over the open left side of its ring for its Metal1 area.
proc side {devices} {
    global cursor
    set left $cursor
    foreach device $devices {
        lassign $device name type w l strips gate
        set bulk [expr {$type eq "nmos" ? "VSS2" : "VDD2"}]
        set options {}
        if {$l > 0.13} {
            lappend options long 1
        }
        if {$w < 0.5} {
            lappend options left 0
        }
        next $name $type $w $l 1 $strips $gate $bulk {*}$options
    }
    return [list $left [expr {$cursor - 0.5}]]
}

# Metal1 rail under one run of devices, with its riser to the supply track in
# the gap on its right
proc rail {net left right} {
    global rail_bottom rail_top rail_y track_y
    set tap [expr {$right + 0.6}]
    rect metal1 $left $rail_bottom [expr {$tap + 0.15}] $rail_top
    rect metal2 [expr {$tap - 0.1}] $rail_y [expr {$tap + 0.1}] [expr {[dict get $track_y $net] + 0.15}]
    via via1 metal1 metal2 $tap $rail_y
    via via2 metal2 metal3 $tap [dict get $track_y $net]
    note_track $net $tap
}

# Wells over the PMOS runs, as tall as a 2 um ring
proc well {left right} {
    rect nwell [expr {$left - 0.31}] -0.31 [expr {$right + 0.31}] 3.79
}

# gating and enable delay, NMOS
lassign [side {
    {Mgn1 nmos 1 0.13 {en_n gate_mid} CLK}
    {Mgn2 nmos 1 0.13 {gate_mid VSS2} SAMPLE_EN}
    {Men nmos 1 0.13 {PHI1E VSS2} en_n}
    {Ma1n nmos 1 0.4 {en_a VSS2} en_n}
    {Ma2n nmos 0.3 0.4 {en_n_late VSS2} en_a}
    {Ma3n nmos 0.3 0.13 {en_late VSS2} en_n_late}
}] vss_left vss_right
rail VSS2 $vss_left $vss_right

# gating and enable delay, PMOS
set cursor [expr {$cursor + 1.0}]
lassign [side {
    {Mgp1 pmos 0.5 0.13 {en_n VDD2} CLK}
    {Mgp2 pmos 0.5 0.13 {en_n VDD2} SAMPLE_EN}
    {Mep pmos 2 0.13 {PHI1E VDD2} en_n}
    {Ma1p pmos 0.5 0.4 {en_a VDD2} en_n}
    {Ma2p pmos 2 0.4 {en_n_late VDD2} en_a}
    {Ma3p pmos 0.5 0.13 {en_late VDD2} en_n_late}
}] vdd_left vdd_right

# PHI1 branch and its delay, PMOS
set cursor [expr {$cursor + 1.0}]
lassign [side {
    {Mr1p pmos 1 0.13 {r1_mid VDD2} en_n_late}
    {Mr2p pmos 1 0.13 {r1 r1_mid} phi1b_late}
    {Ms1p pmos 1 0.13 {s1 VDD2} r1}
    {Mo1p pmos 1 0.13 {PHI1 VDD2} s1}
    {Mb1p pmos 0.5 0.4 {phi1_a VDD2} PHI1}
    {Mb2p pmos 0.5 0.4 {phi1_late VDD2} phi1_a}
}] - vdd_right
well $vdd_left $vdd_right
rail VDD2 $vdd_left $vdd_right

# PHI1 branch and its delay, NMOS
set cursor [expr {$cursor + 1.0}]
lassign [side {
    {Mr1n nmos 0.6 0.13 {r1 VSS2} en_n_late}
    {Mr2n nmos 0.3 0.13 {r1 VSS2} phi1b_late}
    {Ms1n nmos 0.3 0.13 {s1 VSS2} r1}
    {Mo1n nmos 1 0.13 {PHI1 VSS2} s1}
    {Mb1n nmos 0.3 0.4 {phi1_a VSS2} PHI1}
    {Mb2n nmos 0.3 0.4 {phi1_late VSS2} phi1_a}
}] vss_left vss_right

# PHI1B branch and its delay, NMOS
set cursor [expr {$cursor + 1.0}]
lassign [side {
    {Mr3n nmos 0.3 0.13 {r2 VSS2} en_late}
    {Mr4n nmos 0.3 0.13 {r2 VSS2} phi1_late}
    {Ms2n nmos 0.3 0.13 {s2 VSS2} r2}
    {Mo2n nmos 1 0.13 {PHI1B VSS2} s2}
    {Mc1n nmos 0.3 0.4 {phi1b_a VSS2} PHI1B}
    {Mc2n nmos 0.3 0.4 {phi1b_late VSS2} phi1b_a}
}] - vss_right
rail VSS2 $vss_left $vss_right

# PHI1B branch and its delay, PMOS
set cursor [expr {$cursor + 1.0}]
lassign [side {
    {Mr3p pmos 1 0.13 {r2_mid VDD2} en_late}
    {Mr4p pmos 1 0.13 {r2 r2_mid} phi1_late}
    {Ms2p pmos 0.5 0.13 {s2 VDD2} r2}
    {Mo2p pmos 2 0.13 {PHI1B VDD2} s2}
    {Mc1p pmos 0.5 0.4 {phi1b_a VDD2} PHI1B}
    {Mc2p pmos 0.5 0.4 {phi1b_late VDD2} phi1b_a}
}] vdd_left vdd_right
well $vdd_left $vdd_right
rail VDD2 $vdd_left $vdd_right

# tracks
draw_tracks

# labels
# Inner nets keep their schematic names, because the device stress script
# reads every device's nodes by those names.
foreach {net port} {CLK 1 SAMPLE_EN 1 PHI1 1 PHI1B 1 PHI1E 1 VDD2 1 VSS2 1
    gate_mid 0 en_n 0 en_a 0 en_n_late 0 en_late 0 r1_mid 0 r1 0 s1 0 phi1_a 0
    phi1_late 0 r2_mid 0 r2 0 s2 0 phi1b_a 0 phi1b_late 0} {
    set xs [lsort -real [dict get $track_x $net]]
    tag $net metal3 [lindex $xs 0] [dict get $track_y $net] $port
}

gds write phasegen
quit -noprompt
