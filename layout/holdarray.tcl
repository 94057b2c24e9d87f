# Hold array with its bottom-plate switch
load holdarray
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

# Mb's ring sits on y = 0 under the middle of the array. Its drain and gate
# leave upwards to Metal3 tracks, and the VSS2 rail in Metal1 runs below it.
set track_y [dict create BOT 6.4 PHI1E 7.1]
set track_width [dict create]
set track_x [dict create]
set rail_bottom -1.25
set rail_top -0.25
set rail_y -0.75

# bottom-plate switch
mos Mb nmos 0 4 0.13 2 {VSS2 BOT VSS2} PHI1E VSS2
note_track BOT -3.0
note_track PHI1E 6.0

# unit array
# Sixteen 12.91 um units at the generator's 14.71 um pitch. Neither plate is
# joined by the generator, since the top plates split between BOT and VSS2.
# The top-plate contact covers 60% of each side, which opens the TopMetal1 gap
# between BOT and VSS2 plates from 2.2 to 7.2 um and takes about 3 fF off BOT.
set pitch 14.71
set coverage 60
set array_bottom 12.0
set array_y [expr {$array_bottom + (4 * $pitch - 0.6) / 2.0}]
place sg13g2::cap_cmim Carray 0 $array_y w 12.91 l 12.91 nx 4 ny 4 tconnect 0 bconnect 0 ccov $coverage
set top_half [expr {(12.91 - 0.4) * $coverage / 200.0}]
proc centre {index} {
    global pitch
    return [expr {($index - 1.5) * $pitch}]
}

# Metal5 plates, all HOLD, joined across every gap at the middle of each side
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set gap [expr {[centre $j] + $pitch / 2.0}]
        set x [centre $i]
        set y [expr {$array_y + [centre $i]}]
        rect metal5 [expr {$gap - 0.3}] [expr {$y - 2.0}] [expr {$gap + 0.3}] [expr {$y + 2.0}]
        rect metal5 [expr {$x - 2.0}] [expr {$array_y + $gap - 0.3}] [expr {$x + 2.0}] [expr {$array_y + $gap + 0.3}]
    }
}

# top plates of C_H, the centre 2 x 2, as one TopMetal1 square
set inner [expr {[centre 2] + $top_half}]
rect metal6 -$inner [expr {$array_y - $inner}] $inner [expr {$array_y + $inner}]

# top plates of C_CM, the ring of twelve, as one TopMetal1 frame
# The frame stays open under BOT's TopMetal2 feed.
set outer [expr {[centre 3] + $top_half}]
set frame [expr {$outer - 2 * $top_half}]
set opening [expr {[centre 2] - $top_half}]
rect metal6 -$outer [expr {$array_y - $outer}] -$opening [expr {$array_y - $frame}]
rect metal6 $opening [expr {$array_y - $outer}] $outer [expr {$array_y - $frame}]
rect metal6 -$outer [expr {$array_y + $frame}] $outer [expr {$array_y + $outer}]
rect metal6 -$outer [expr {$array_y - $outer}] -$frame [expr {$array_y + $outer}]
rect metal6 $frame [expr {$array_y - $outer}] $outer [expr {$array_y + $outer}]

# BOT feed
# The centre plates leave in TopMetal2 through the frame's opening and come
# down beside Mb's drain.
set feed_x -0.6
set feed_y 7.2
via via3 metal3 metal4 $feed_x [dict get $track_y BOT]
rect metal4 [expr {$feed_x - 0.15}] [expr {[dict get $track_y BOT] - 0.15}] [expr {$feed_x + 0.15}] [expr {$feed_y + 0.15}]
rect metal5 [expr {$feed_x - 0.31}] [expr {$feed_y - 0.2}] [expr {$feed_x + 0.31}] [expr {$feed_y + 1.02}]
via via4 metal4 metal5 $feed_x $feed_y
top_via $feed_x [expr {$feed_y + 0.71}]
set landing_top [expr {$array_bottom + 0.8 - 1.8}]
rect metal6 -1.4 [expr {$feed_y + 0.71 - 0.73}] 1.2 $landing_top
set lower_via [expr {$landing_top - 1.0}]
set upper_via [expr {$array_y - $inner + 1.4}]
square via6 0 $lower_via 0.95
square via6 0 $upper_via 0.95
rect metal7 -1.0 [expr {$lower_via - 1.0}] 1.0 [expr {$upper_via + 1.0}]

# VSS2 from the frame down to the rail
set drop_x -10.0
set island_y 8.2
rect metal6 [expr {$drop_x - 0.82}] [expr {$island_y + 0.71 - 0.73}] [expr {$drop_x + 0.82}] [expr {$array_y - $outer + 0.5}]
rect metal5 [expr {$drop_x - 0.31}] [expr {$island_y - 0.2}] [expr {$drop_x + 0.31}] [expr {$island_y + 1.02}]
top_via $drop_x [expr {$island_y + 0.71}]
via via4 metal4 metal5 $drop_x $island_y
rail_drop $drop_x [expr {$island_y + 0.15}]
rect metal1 [expr {$drop_x - 0.5}] $rail_bottom 1.5 $rail_top

# tracks
draw_tracks

# labels
tag BOT metal3 -3.0 [dict get $track_y BOT] 1
tag PHI1E metal3 6.0 [dict get $track_y PHI1E] 1
tag VSS2 metal1 [expr {$drop_x}] $rail_y 1
tag HOLD metal5 [centre 0] [expr {$array_y + [centre 1] + $pitch / 2.0}] 1

gds write holdarray
quit -noprompt
