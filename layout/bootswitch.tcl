# Bootstrapped sampling switch
load bootswitch
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

# Every ring's outer bottom edge sits at y = 0. Gates leave each device
# upwards in Metal1, sources and drains in Metal2, and every net runs in a
# Metal3 track of the channel above the row. Rails in Metal1 run below it.
# HOLD alone runs in a track under the rails, so that M_S's HOLD and PAD
# strips do not run side by side in Metal2.
# The weakly driven nodes release_n, late_n and late_inverse sit beside quiet
# tracks, and VSS2 shields run on both sides of each phase and between
# release_n and late_n, because edges on neighbouring tracks kicked them 20 to
# 50 mV past the rails.
set track_y [dict create \
    HOLD -2.4 PAD 8.5 gate 9.35 cbot 10.1 ptop 10.8 off 11.5 compensate 12.2 \
    PHI1B 13.6 PHI1 15.0 phi1_n 16.4 late_stack 17.1 late 17.8 VDD2 18.5 \
    release_n 19.2 late_n 20.6 inverse_stack 21.3 late_inverse 22.0]
set shield_y {12.9 14.3 15.7 19.9}
set track_width [dict create HOLD 0.8 PAD 0.8]
set track_x [dict create]
set rail_bottom -1.25
set rail_top -0.25
set rail_y -0.75

# Top plate out past the bottom plate in TopMetal1, down to a Metal5 island
# below the capacitors, and on to Metal4
set island_y 22.3
proc top_plate {x ytop} {
    global island_y
    rect metal6 [expr {$x - 0.82}] [expr {$island_y - 0.02}] [expr {$x + 0.82}] $ytop
    rect metal5 [expr {$x - 0.31}] [expr {$island_y - 0.2}] [expr {$x + 0.31}] [expr {$island_y + 1.02}]
    top_via $x [expr {$island_y + 0.71}]
    via via4 metal4 metal5 $x $island_y
}

# Metal2 from a source or drain strip down to its track
proc strip_down {net x y} {
    global track_y
    set bottom [dict get $track_y $net]
    rect metal2 [expr {$x - 0.1}] [expr {$bottom - 0.15}] [expr {$x + 0.1}] $y
    via via2 metal2 metal3 $x $bottom
    note_track $net $x
}

# M_S in its guard ring. The device's own Metal2 covers the upper part of
# each PAD strip and the lower part of each HOLD strip only, and PAD leaves
# upwards, HOLD downwards.
proc switch_mos {name x w nf strips} {
    set ix [expr {$nf * 0.255 + 0.36}]
    set iy [expr {$w / 2.0 + 0.44}]
    set pitch 0.51
    set y [expr {$iy + 0.3}]
    place sg13g2::sg13_lv_nmos $name $x $y w $w l 0.13 nf $nf guard 1 \
        viagate 0 full_metal 0 gtc 0 glc 1 grc 1 gbc 1 conn_gates 1 \
        viasrc +40 viadrn -40

    ring_tie $x $y $ix $iy 1 1 1

    set count [llength $strips]
    for {set i 0} {$i < $count} {incr i} {
        set sx [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        if {$i % 2 == 0} {
            strip_up [lindex $strips $i] $sx $y
        } else {
            strip_down [lindex $strips $i] $sx $y
        }
    }
    return $y
}

# boost-well PMOS
set boost_left $cursor
next Mchg pmos 4 0.13 1 {VDD2 boost} gate boost
next Mpu pmos 2 0.13 1 {ptop boost} gate boost
next Mtop pmos 1 0.13 1 {gate boost} ptop boost
set boost_right [expr {$cursor - 0.5}]

# sampling switch, its gate bar fed at the middle of the ten fingers
set cursor [expr {$cursor + 1.0}]
set ms_left $cursor
set ms_x [expr {$cursor + 3.21}]
set ms_y [switch_mos Ms $ms_x 5 10 {PAD HOLD PAD HOLD PAD HOLD PAD HOLD PAD HOLD PAD}]
set feed [expr {[dict get $track_y gate] - 0.45}]
rect metal1 [expr {$ms_x - 0.15}] [expr {$ms_y + 2.7}] [expr {$ms_x + 0.15}] $feed
gate_up gate $ms_x $feed
set cursor [expr {$ms_x + 3.21 + 0.5}]

# bottom plate, top plate and gate discharge, gate-net devices first
next Min nmos 4 0.13 1 {PAD cbot} gate VSS2
next Mpb nmos 0.3 0.13 1 {ptop cbot} gate VSS2 left 0 right 0
next Moff1 nmos 5 0.13 2 {off gate off} VDD2 VSS2 evens 0
next Mpd nmos 2 0.13 1 {ptop cbot} PHI1 VSS2
next Mcbn nmos 4 0.13 1 {cbot VSS2} late VSS2
next Moff2 nmos 5 0.13 2 {VSS2 off VSS2} phi1_n VSS2 evens 0
next Moffd nmos 2.5 0.13 2 {off off off} compensate VSS2
next Mcn nmos 1 0.13 1 {compensate VSS2} phi1_n VSS2
next Minvn nmos 2 0.13 1 {phi1_n VSS2} PHI1 VSS2

# delay stages and latch, NMOS
next Md1n nmos 0.3 0.13 1 {late_n VSS2} PHI1B VSS2 left 0
next Mr1n nmos 0.15 0.3 1 {release_n VSS2} PHI1 VSS2 narrow 1 left 0 bottom 0
next Mq1n nmos 2 0.13 1 {late late_stack} late_n VSS2
next Mq2n nmos 2 0.13 1 {late_stack VSS2} late_inverse VSS2
next Mi1n nmos 0.6 0.13 1 {late_inverse inverse_stack} release_n VSS2
next Mi2n nmos 0.6 0.13 1 {inverse_stack VSS2} late VSS2
set vss_right [expr {$cursor - 0.5}]

# delay stages and latch, PMOS
set cursor [expr {$cursor + 1.0}]
set vdd_left $cursor
next Mcp pmos 2 0.13 1 {compensate VDD2} phi1_n VDD2
next Minvp pmos 2 0.13 1 {phi1_n VDD2} PHI1 VDD2
next Md1p pmos 0.5 0.13 1 {late_n VDD2} PHI1B VDD2
next Mr1p pmos 0.15 0.3 1 {release_n VDD2} PHI1 VDD2 narrow 1 left 0 bottom 0
next Mq1p pmos 1 0.13 1 {late VDD2} late_n VDD2
next Mq2p pmos 1 0.13 1 {late VDD2} late_inverse VDD2
next Mi1p pmos 0.5 0.13 1 {late_inverse VDD2} release_n VDD2
next Mi2p pmos 0.5 0.13 1 {late_inverse VDD2} late VDD2
set vdd_right [expr {$cursor - 0.5}]

# wells over the tallest PMOS ring, and rails
rect nwell [expr {$boost_left - 0.31}] -0.31 [expr {$boost_right + 0.31}] 5.79
rect nwell [expr {$vdd_left - 0.31}] -0.31 [expr {$vdd_right + 0.31}] 3.79
rect metal1 $boost_left $rail_bottom $boost_right $rail_top
rect metal1 $ms_left $rail_bottom $vss_right $rail_top
set vdd_tap [expr {$vdd_right + 0.6}]
rect metal1 $vdd_left $rail_bottom [expr {$vdd_tap + 0.15}] $rail_top
rect metal2 [expr {$vdd_tap - 0.1}] $rail_y [expr {$vdd_tap + 0.1}] [expr {[dict get $track_y VDD2] + 0.15}]
via via1 metal1 metal2 $vdd_tap $rail_y
via via2 metal2 metal3 $vdd_tap [dict get $track_y VDD2]
note_track VDD2 $vdd_tap

# boost capacitor over the boost PMOS and M_S, 2 x 2 units with both plates
# joined across the columns
set cap_floor 24.22
set cb_size 18.5
set cb_half [expr {($cb_size + 1.8) / 2.0}]
set cb_x [expr {$ms_left + 0.5 + 9.0}]
set cb_y [expr {$cap_floor + $cb_size + 1.5}]
place sg13g2::cap_cmim Cb $cb_x $cb_y w $cb_size l $cb_size nx 2 ny 2
foreach row [list -$cb_half $cb_half] {
    set y [expr {$cb_y + $row}]
    rect metal5 [expr {$cb_x - 0.3}] [expr {$y - 0.5}] [expr {$cb_x + 0.3}] [expr {$y + 0.5}]
    rect metal6 [expr {$cb_x - 1.1}] [expr {$y - 0.82}] [expr {$cb_x + 1.1}] [expr {$y + 0.82}]
}

# top plate to the boost well, from the left column's lower tab
set tab_x [expr {$cb_x - $cb_half}]
top_plate $tab_x [expr {$cap_floor - 0.1}]
set boost_drop [expr {$boost_right - 0.3}]
rect metal4 $boost_drop [expr {$island_y - 0.15}] $tab_x [expr {$island_y + 0.15}]
rail_drop $boost_drop [expr {$island_y + 0.15}]

# bottom plate to the cbot track, from the margin outside the MIM
set cbot_drop [expr {$cb_x - 3.0}]
via via4 metal4 metal5 $cbot_drop [expr {$cap_floor + 0.3}]
cap_drop cbot $cbot_drop [expr {$cap_floor + 0.45}]

# delay and latch capacitors, bottom plates joined on VSS2
set cap_x [expr {$cb_x + $cb_size + 1.5 + 0.9}]
set small_left $cap_x
foreach {name size net} {Cq 7 late Cr1 4 release_n Cd1 3 late_n Ci 2 late_inverse Cphi 3.8 PHI1B} {
    set half [expr {$size / 2.0 + 0.6}]
    set x [expr {$cap_x + $half}]
    set y [expr {$cap_floor + $half}]
    place sg13g2::cap_cmim $name $x $y w $size l $size
    top_plate $x [expr {$y - $size / 2.0 + 0.5}]
    cap_drop $net $x [expr {$island_y + 0.15}]
    set cap_x [expr {$x + $half + 0.6}]
}
rect metal5 $small_left $cap_floor [expr {$cap_x - 0.6}] [expr {$cap_floor + 3.2}]
set vss_drop [expr {$small_left + 0.3}]
via via4 metal4 metal5 $vss_drop [expr {$cap_floor + 1.6}]
rail_drop $vss_drop [expr {$cap_floor + 1.75}]

# charge return capacitor, phi1_n on the top plate and HOLD on a bottom plate
# of its own, which drops to the HOLD track under the rails
set half 2.6
set x [expr {$cap_x + $half}]
set y [expr {$cap_floor + $half}]
place sg13g2::cap_cmim Ckick $x $y w 4 l 4
top_plate $x [expr {$y - 1.5}]
cap_drop phi1_n $x [expr {$island_y + 0.15}]
set hold_drop [expr {$x - 1.5}]
via via4 metal4 metal5 $hold_drop [expr {$cap_floor + 0.3}]
cap_drop HOLD $hold_drop [expr {$cap_floor + 0.45}]

# tracks, and VSS2 shields across the channel, fed from the VSS2 drop
draw_tracks
set channel_left [tcl::mathfunc::min {*}[concat {*}[dict values $track_x]]]
set channel_right [tcl::mathfunc::max {*}[concat {*}[dict values $track_x]]]
foreach y $shield_y {
    rect metal3 [expr {$channel_left - 0.15}] [expr {$y - 0.15}] [expr {$channel_right + 0.15}] [expr {$y + 0.15}]
    via via3 metal3 metal4 $vss_drop $y
}

# labels
foreach {net port} {PAD 1 HOLD 1 PHI1 1 PHI1B 1 gate 0 cbot 0 ptop 0 off 0 late_n 0
    late 0 release_n 0 late_inverse 0 late_stack 0 inverse_stack 0 compensate 0 phi1_n 0} {
    set xs [lsort -real [dict get $track_x $net]]
    tag $net metal3 [lindex $xs 0] [dict get $track_y $net] $port
}
tag VDD2 metal1 [expr {$vdd_left + 0.5}] $rail_y 1
tag VSS2 metal1 [expr {$ms_left + 0.5}] $rail_y 1
tag boost metal1 [expr {$boost_left + 0.5}] $rail_y

gds write bootswitch
quit -noprompt
