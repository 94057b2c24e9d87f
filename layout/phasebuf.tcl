# Phase buffer, the P and N drivers mirrored about the centre line
load phasebuf
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

# Every ring's outer bottom edge sits at y = 0, and every net runs in a Metal3
# track of the channel above the row. The P drivers lie left of the centre
# line x = 0 and the N drivers right of it, each side with its PMOS run at the
# centre, where the two runs share one well and one VDD2 riser, and its NMOS
# run outside. The N side is the P side's mirror image, its gates leaving
# towards the centre as the P side's do, so each phase's two outputs have
# equal wiring. The inputs cross the centre line, and the nets of one side
# share their track heights with the other side's.
set track_y [dict create \
    phi1e_mid_p 4.5 phi1e_mid_n 4.5 \
    phi1_mid_p 5.5 phi1_mid_n 5.5 \
    phi1b_mid_p 6.5 phi1b_mid_n 6.5 \
    PHI1E_P 7.5 PHI1E_N 7.5 \
    PHI1_P 8.5 PHI1_N 8.5 \
    PHI1B_P 9.5 PHI1B_N 9.5 \
    PHI1E 10.5 PHI1 11.5 PHI1B 12.5 VDD2 13.5 VSS2 14.5]
set track_width [dict create]
set track_x [dict create]
set rail_bottom -1.25
set rail_top -0.25
set rail_y -0.75

# Gate up over the ring and over to a column beside it, on the side that
# faces the centre line (sense 1 for the P side, -1 for the N side)
proc gate_out {net x y w sense} {
    set ix 0.615
    set iy [expr {$w / 2.0 + 0.44}]
    set jog [expr {$y + $iy + 0.5}]
    set column [expr {$x + $sense * ($ix + 0.15)}]
    rect metal1 [expr {$x - 0.1}] [expr {$y + $w / 2.0 + 0.14}] [expr {$x + 0.1}] [expr {$jog + 0.1}]
    rect metal1 [expr {min($x, $column) - 0.1}] [expr {$jog - 0.1}] [expr {max($x, $column) + 0.1}] [expr {$jog + 0.1}]
    gate_up $net $column [expr {$jog - 0.1}]
}

# One run of single-finger devices of one side, from the centre outwards,
# starting at a distance from the centre line. Strips are given from the
# outer side inwards, and the N side takes each device mirrored.
proc run {side start devices} {
    set sense [expr {$side eq "p" ? 1 : -1}]
    set distance [expr {$start + 0.915}]
    foreach device $devices {
        lassign $device name type w strips gate
        set bulk [expr {$type eq "nmos" ? "VSS2" : "VDD2"}]
        set x [expr {-$sense * $distance}]
        if {$side eq "n"} {
            set strips [lreverse $strips]
        }
        set y [mos ${name}_$side $type $x $w 0.13 1 $strips "" $bulk]
        gate_out $gate $x $y $w $sense
        set distance [expr {$distance + 2.33}]
    }
    return [expr {$distance - 2.33 + 0.915}]
}

# P side
set pmos_end [run p 0.75 {
    {Me1p pmos 1 {VDD2 phi1e_mid_p} PHI1E}
    {Me2p pmos 2 {VDD2 PHI1E_P} phi1e_mid_p}
    {Ma1p pmos 1 {VDD2 phi1_mid_p} PHI1}
    {Ma2p pmos 1 {VDD2 PHI1_P} phi1_mid_p}
    {Mb1p pmos 1 {VDD2 phi1b_mid_p} PHI1B}
    {Mb2p pmos 2 {VDD2 PHI1B_P} phi1b_mid_p}
}]
set nmos_start [expr {$pmos_end + 1.5}]
set nmos_end [run p $nmos_start {
    {Me1n nmos 0.5 {VSS2 phi1e_mid_p} PHI1E}
    {Me2n nmos 1 {VSS2 PHI1E_P} phi1e_mid_p}
    {Ma1n nmos 0.5 {VSS2 phi1_mid_p} PHI1}
    {Ma2n nmos 1 {VSS2 PHI1_P} phi1_mid_p}
    {Mb1n nmos 0.5 {VSS2 phi1b_mid_p} PHI1B}
    {Mb2n nmos 1 {VSS2 PHI1B_P} phi1b_mid_p}
}]

# N side
run n 0.75 {
    {Me1p pmos 1 {VDD2 phi1e_mid_n} PHI1E}
    {Me2p pmos 2 {VDD2 PHI1E_N} phi1e_mid_n}
    {Ma1p pmos 1 {VDD2 phi1_mid_n} PHI1}
    {Ma2p pmos 1 {VDD2 PHI1_N} phi1_mid_n}
    {Mb1p pmos 1 {VDD2 phi1b_mid_n} PHI1B}
    {Mb2p pmos 2 {VDD2 PHI1B_N} phi1b_mid_n}
}
run n $nmos_start {
    {Me1n nmos 0.5 {VSS2 phi1e_mid_n} PHI1E}
    {Me2n nmos 1 {VSS2 PHI1E_N} phi1e_mid_n}
    {Ma1n nmos 0.5 {VSS2 phi1_mid_n} PHI1}
    {Ma2n nmos 1 {VSS2 PHI1_N} phi1_mid_n}
    {Mb1n nmos 0.5 {VSS2 phi1b_mid_n} PHI1B}
    {Mb2n nmos 1 {VSS2 PHI1B_N} phi1b_mid_n}
}

# Metal2 riser from a Metal1 rail up to its supply track
proc tap {net x} {
    global rail_y track_y
    rect metal2 [expr {$x - 0.1}] $rail_y [expr {$x + 0.1}] [expr {[dict get $track_y $net] + 0.15}]
    via via1 metal1 metal2 $x $rail_y
    via via2 metal2 metal3 $x [dict get $track_y $net]
    note_track $net $x
}

# well and VDD2 rail over both PMOS runs, fed at the centre line
rect nwell [expr {-$pmos_end - 0.31}] -0.31 [expr {$pmos_end + 0.31}] 3.79
rect metal1 [expr {-$pmos_end}] $rail_bottom $pmos_end $rail_top
tap VDD2 0
note_track VDD2 [expr {-$pmos_end}]
note_track VDD2 $pmos_end

# VSS2 rails under the NMOS runs, fed beyond their outer ends
set vss_tap [expr {$nmos_end + 0.6}]
foreach sense {-1 1} {
    set inner [expr {$sense * $nmos_start}]
    set outer [expr {$sense * ($vss_tap + 0.15)}]
    rect metal1 [expr {min($inner, $outer)}] $rail_bottom [expr {max($inner, $outer)}] $rail_top
    tap VSS2 [expr {$sense * $vss_tap}]
}

# tracks, the inputs' reaching the centre line, where the phase generator
# feeds them
foreach net {PHI1E PHI1 PHI1B} {
    note_track $net 0
}
draw_tracks

# labels: inputs and supplies on the centre line, outputs at their outer ends
foreach net {PHI1E PHI1 PHI1B VDD2 VSS2} {
    tag $net metal3 0 [dict get $track_y $net] 1
}
foreach net {PHI1E PHI1 PHI1B} {
    set xs [lsort -real [dict get $track_x ${net}_P]]
    tag ${net}_P metal3 [lindex $xs 0] [dict get $track_y ${net}_P] 1
    set xs [lsort -real [dict get $track_x ${net}_N]]
    tag ${net}_N metal3 [lindex $xs end] [dict get $track_y ${net}_N] 1
}
foreach net {phi1e_mid phi1_mid phi1b_mid} {
    set xs [lsort -real [dict get $track_x ${net}_p]]
    tag ${net}_p metal3 [lindex $xs 0] [dict get $track_y ${net}_p]
    set xs [lsort -real [dict get $track_x ${net}_n]]
    tag ${net}_n metal3 [lindex $xs end] [dict get $track_y ${net}_n]
}

gds write phasebuf
quit -noprompt
