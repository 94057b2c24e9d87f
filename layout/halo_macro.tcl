# Per-pad macro: both clamps, their two detectors, the switch and the hold array
#
# Floorplan, in um from the lower-left corner (228.5 x 80):
#
#   y 72-80  VDD2 rail (TopMetal1 over the clamps, Metal1 across)
#   y 51-70  clamp_dd, mirrored upside down        | detector_dd, mirrored     | bootswitch | holdarray,
#   y 35-45  PAD landing at x 0, feed to the right |   upside down (y 49-64)   | (x 85-160) | mirrored
#   y 10-29  clamp                                 | detector (y 32-48)        |            | (x 168-227)
#   y  0-8   VSS2 rail (TopMetal1 under the clamps, Metal1 across)
#
# The bond pad lands at the left edge. HOLD and BOT leave at the right edge,
# and the phases at the bottom edge between the switch and the array.
# The clamps' drain buses and sources are pins of their own, joined to the
# landing and the rails only by the integrator's straps (halo_straps.tcl), so
# the stress path's resistors stay between pins in the per-pad subcircuit.
load halo_macro
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

set width 228.5
set height 80.0

# blocks, read as they were written
gds readonly true
gds rescale false
foreach block {clamp detector bootswitch holdarray} {
    gds read ../$block/$block.gds
}
# each block's bounding box in its own coordinates, in um
set bounds [dict create]
foreach block {clamp detector bootswitch holdarray} {
    load $block
    select top cell
    dict set bounds $block [box values]
}
load halo_macro

# Each block goes in with its bounding box's lower-left corner at x y, after
# the flip. The spot procedure maps a point of a block's own layout into the
# macro, so the straps below are written in the blocks' coordinates.
set blocks [dict create]
proc put {cell name x y flip} {
    global blocks
    box 0 0 0 0
    getcell $cell
    identify $name
    if {$flip eq "sideways"} {sideways}
    if {$flip eq "upsidedown"} {upsidedown}
    move to [format %.3fum $x] [format %.3fum $y]
    select clear
    dict set blocks $name [list $x $y $flip]
}

set cell_of [dict create xclamp clamp xclamp_dd clamp xdetector detector \
    xdetector_dd detector xswitch bootswitch xhold holdarray]

proc spot {name lx ly} {
    global blocks bounds cell_of
    lassign [dict get $blocks $name] x y flip
    lassign [dict get $bounds [dict get $cell_of $name]] bx1 by1 bx2 by2
    set mx [expr {$x + $lx - $bx1}]
    set my [expr {$y + $ly - $by1}]
    if {$flip eq "sideways"} {set mx [expr {$x + $bx2 - $lx}]}
    if {$flip eq "upsidedown"} {set my [expr {$y + $by2 - $ly}]}
    return [list $mx $my]
}

put clamp xclamp 2.0 10.0 none
put clamp xclamp_dd 2.0 51.3 upsidedown
put detector xdetector 61.0 32.3 none
put detector xdetector_dd 61.0 49.0 upsidedown
put bootswitch xswitch 85.0 3.2 none
put holdarray xhold 168.5 4.75 sideways

# Via stack from metal level `from` up to level `to` (6 is TopMetal1)
proc stack {x y from to} {
    for {set level $from} {$level <= min($to, 5)} {incr level} {
        square metal$level $x $y 0.4
    }
    for {set level $from} {$level < min($to, 5)} {incr level} {
        square via$level $x $y 0.1
    }
    if {$to == 6} {
        top_via $x $y
    }
}

# rails
# Both rails carry a clamp's 0.5 A for 2 ns in TopMetal1 over the clamps,
# where the integrator joins each clamp's source to them, and feed the blocks
# in Metal1 along the whole edge.
rect metal1 0 0 $width 2.0
rect metal6 0 0 58.0 8.0
rect metal1 0 [expr {$height - 2.0}] $width $height
rect metal6 0 [expr {$height - 8.0}] 58.0 $height
foreach x {4 14 24 34 44 54} {
    stack $x 1.0 1 6
    stack $x [expr {$height - 1.0}] 1 6
}

# clamp substrate ties
# A Metal1 spine beside both clamps joins their VSS2 rings to the lower rail.
rect metal1 56.2 1.0 57.0 68.47
rect metal1 55.3 11.53 57.0 18.2
rect metal1 55.3 61.8 57.0 68.47

# PAD landing and feed
# The feed leaves the landing along the gap between the clamps, away from
# their drain buses, so that no stress current runs in it. It drops to both
# detectors' PAD pins, then runs below the detectors to the switch's PAD track.
rect metal7 0 35.0 10.0 45.0
rect metal6 0 34.0 10.0 45.0
rect via6 1.0 36.0 9.0 44.0
rect metal6 10.0 34.0 58.9 36.0
lassign [spot xdetector_dd 0.2 2.35] dx pad_dd_y
rect metal6 56.8 13.5 58.9 [expr {$pad_dd_y + 0.73}]
rect metal6 56.9 13.5 84.23 15.5
foreach detector {xdetector xdetector_dd} {
    lassign [spot $detector 0.2 2.35] dx dy
    stack 57.6 $dy 2 6
    rect metal2 57.45 [expr {$dy - 0.15}] $dx [expr {$dy + 0.15}]
}
stack 83.5 14.5 3 6
lassign [spot xswitch 10.0 8.5] sx sy
rect metal3 83.1 [expr {$sy - 0.4}] $sx [expr {$sy + 0.4}]

# VDD2_E of each clamp
# Short, from each clamp's trigger input to its own detector, and out of the
# landing's way: the clamp's below, the clamp_dd's above, each in a Metal3
# column of its own span.
foreach {clamp detector column} {xclamp xdetector 59.5 xclamp_dd xdetector_dd 59.5} {
    lassign [spot $clamp 26.65 13.02] px py
    rect metal2 [expr {$px - 0.35}] [expr {$py - 0.1}] $column [expr {$py + 0.1}]
    via via2 metal2 metal3 $column $py
    lassign [spot $detector 0.2 2.95] dx dy
    rect metal2 [expr {$column - 0.15}] [expr {$dy - 0.15}] $dx [expr {$dy + 0.15}]
    via via2 metal2 metal3 $column $dy
    rect metal3 [expr {$column - 0.15}] [expr {min($py, $dy) - 0.15}] \
        [expr {$column + 0.15}] [expr {max($py, $dy) + 0.15}]
    dict set vdd2_e_span $detector [list $py $dy $column]
}

# detector supply
# One Metal4 column from the lower detector's VDD2 pin to the VDD2 rail, past
# the upper detector's pin.
foreach detector {xdetector xdetector_dd} {
    lassign [spot $detector 0.2 3.55] dx dy
    rect metal2 60.15 [expr {$dy - 0.15}] $dx [expr {$dy + 0.15}]
    via via2 metal2 metal3 60.3 $dy
    via via3 metal3 metal4 60.3 $dy
    rect metal3 60.15 $dy 60.45 [expr {$dy + 0.6}]
}
lassign [spot xdetector 0.2 3.55] dx dy
rect metal4 60.15 $dy 60.45 [expr {$height - 1.0}]
stack 60.3 [expr {$height - 1.0}] 1 4

# detector substrate ties, to the spine beside the clamps
foreach detector {xdetector xdetector_dd} {
    lassign [spot $detector 0.2 4.35] dx dy
    rect metal2 56.45 [expr {$dy - 0.15}] [expr {$dx + 0.4}] [expr {$dy + 0.15}]
    via via1 metal1 metal2 56.6 $dy
}

# timer capacitors' lower plates
# The clamp's detector returns to VSS2 below it, the clamp_dd's to VDD2 above.
lassign [spot xdetector 14.17 0] dx dy
rect metal5 76.0 1.0 78.0 [expr {$dy + 1.0}]
stack 77.0 1.0 1 5
lassign [spot xdetector_dd 14.17 0] dx dy
rect metal5 76.0 [expr {$dy - 1.0}] 78.0 [expr {$height - 1.0}]
stack 77.0 [expr {$height - 1.0}] 1 5

# switch supplies
foreach x {100.5 130.5} {
    lassign [spot xswitch 0 -1.25] sx sy
    rect metal1 $x 1.0 [expr {$x + 1.0}] [expr {$sy + 0.5}]
}
lassign [spot xswitch 73.24 -0.75] sx sy
rect metal1 [expr {$sx - 1.0}] [expr {$sy - 0.5}] 161.4 [expr {$sy + 0.5}]
stack 161.0 $sy 1 4
rect metal4 160.7 $sy 161.3 [expr {$height - 1.0}]
stack 161.0 [expr {$height - 1.0}] 1 4

# phases, out at the bottom edge
set phase_x [dict create PHI1 162.5 PHI1B 164.0 PHI1E 165.5]
foreach {net block lx ly} {PHI1 xswitch 63.17 15.0 PHI1B xswitch 65.74 13.6 PHI1E xhold 0.87 7.1} {
    lassign [spot $block $lx $ly] tx ty
    set x [dict get $phase_x $net]
    if {$tx < $x} {
        rect metal3 [expr {$tx - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.15}]
    } else {
        rect metal3 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$tx + 0.15}] [expr {$ty + 0.15}]
    }
    via via2 metal2 metal3 $x $ty
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$ty + 0.15}]
    pin $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
}

# HOLD
# The switch's kick capacitor has HOLD on its Metal5 plate at the switch's
# right edge, so one Metal5 strap reaches the array's HOLD plates.
lassign [spot xswitch 73.89 26.82] sx sy
lassign [spot xhold 29.12 20.0] hx hy
rect metal5 [expr {$sx - 0.4}] [expr {$sy - 2.2}] [expr {$hx + 0.5}] [expr {$sy + 2.2}]
lassign [spot xhold -29.12 40.0] hx hy
rect metal5 [expr {$hx - 0.5}] [expr {$hy - 2.0}] $width [expr {$hy + 2.0}]
pin HOLD metal5 [expr {$width - 1.0}] [expr {$hy - 2.0}] $width [expr {$hy + 2.0}]

# BOT, away from PAD and the phases
lassign [spot xhold -3.15 6.4] bx by
rect metal3 [expr {$bx - 0.3}] [expr {$by - 0.15}] $width [expr {$by + 0.15}]
pin BOT metal3 [expr {$width - 1.0}] [expr {$by - 0.15}] $width [expr {$by + 0.15}]

# array substrate tie
lassign [spot xhold -4.5 -1.25] hx hy
rect metal1 $hx 1.0 [expr {$hx + 1.0}] [expr {$hy + 0.5}]

# ports
pin PAD metal7 0 35.0 10.0 45.0
foreach {net y} {PAD_CLAMP 26.7 CLAMP_SOURCE 10.0 PAD_CLAMP_DD 51.3 CLAMP_DD_SOURCE 68.0} {
    rect metal6 3.3 $y 54.6 [expr {$y + 2.0}]
    pin $net metal6 3.3 $y 54.6 [expr {$y + 2.0}]
}
pin VSS2 metal1 0 0 $width 2.0
pin VDD2 metal1 0 [expr {$height - 2.0}] $width $height

# probed nets
# Under a layout fault signoff reads only the nets labelled here, so both
# detectors' outputs and both clamp gates carry labels of the top cell.
foreach {detector name} {xdetector vdd2_e xdetector_dd vdd2_e_dd} {
    lassign [dict get $vdd2_e_span $detector] py dy column
    set y [expr {($py + $dy) / 2.0}]
    box values [format %.3fum [expr {$column - 0.15}]] [format %.3fum $y] \
        [format %.3fum [expr {$column + 0.15}]] [format %.3fum [expr {$y + 0.3}]]
    label $name c metal3
}
foreach {clamp name} {xclamp xclamp_gc xclamp_dd xclamp_dd_gc} {
    lassign [spot $clamp 0.5 2.95] gx gy
    square metal3 $gx $gy 0.15
    box values [format %.3fum $gx] [format %.3fum $gy] [format %.3fum $gx] [format %.3fum $gy]
    label $name c metal3
}

# resistor markers
# Magic leaves EXTBlock out round the clamps' gate resistors when it writes a
# layout, so the marker is added in a copy, as for clamp.gds.
write_marked halo_macro
quit -noprompt
