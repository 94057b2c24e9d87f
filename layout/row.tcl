# Drawing procedures for blocks drawn as one row of devices under Metal3 tracks

set row_dir [file dirname [info script]]

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias with their landing pads
proc via {cut below above x y} {
    square $below $x $y 0.15
    square $above $x $y 0.15
    square $cut $x $y 0.1
}

# TopMetal1 via with its landing pad
proc top_via {x y} {
    square metal6 $x $y 0.73
    square via5 $x $y 0.31
}

proc place {generator name x y args} {
    box position 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [format %.3fum [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [format %.3fum [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

proc note_track {net x} {
    global track_x
    dict lappend track_x $net $x
}

# Metal2 from a source or drain strip up to its track
proc strip_up {net x y} {
    global track_y
    set top [dict get $track_y $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top + 0.15}]
    via via2 metal2 metal3 $x $top
    note_track $net $x
}

# Metal1 gate column up to its track
proc gate_up {net x y} {
    global track_y
    set top [dict get $track_y $net]
    rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top - 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$top - 0.45}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    via via1 metal1 metal2 $x [expr {$top - 0.3}]
    via via2 metal2 metal3 $x $top
    note_track $net $x
}

# Stack from Metal4 down to a Metal1 rail
proc rail_drop {x ytop} {
    global rail_y
    rect metal4 [expr {$x - 0.15}] $rail_y [expr {$x + 0.15}] $ytop
    rect metal2 [expr {$x - 0.15}] [expr {$rail_y - 0.3}] [expr {$x + 0.15}] [expr {$rail_y + 0.3}]
    rect metal3 [expr {$x - 0.15}] [expr {$rail_y - 0.3}] [expr {$x + 0.15}] [expr {$rail_y + 0.3}]
    via via3 metal3 metal4 $x [expr {$rail_y + 0.15}]
    via via2 metal2 metal3 $x [expr {$rail_y - 0.15}]
    via via1 metal1 metal2 $x [expr {$rail_y + 0.15}]
}

# Metal4 from a capacitor down to its track
proc cap_drop {net x ytop} {
    global track_y
    set y [dict get $track_y $net]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $ytop
    via via3 metal3 metal4 $x $y
    note_track $net $x
}

# Metal1 over the sides of a guard ring that the generator drew, down to the
# rail below
proc ring_tie {x y ix iy left right bottom} {
    global rail_top
    set side_top [expr {$y + $iy - 0.11}]
    set low [expr {$y - $iy - 0.23}]
    if {$left} {
        rect metal1 [expr {$x - $ix - 0.23}] $low [expr {$x - $ix - 0.07}] $side_top
    }
    if {$right} {
        rect metal1 [expr {$x + $ix + 0.07}] $rail_top [expr {$x + $ix + 0.23}] $side_top
    }
    if {$bottom} {
        rect metal1 [expr {$x - $ix - 0.23}] $low [expr {$x + $ix + 0.23}] [expr {$y - $iy - 0.07}]
        foreach corner {-1 1} {
            set cx [expr {$x + $corner * ($ix + 0.15)}]
            rect metal1 [expr {$cx - 0.14}] $rail_top [expr {$cx + 0.14}] $low
        }
    }
}

# One transistor in its guard ring, centered at x. The ring has no metal on
# top, so the gate leaves upwards over it. The strips give the nets of the
# source and drain fingers from left to right, and an outer strip on the
# bulk net is strapped to the ring instead of going up. With long 1 the ring
# is placed for the device's own channel length rather than for 0.13 um.
proc mos {name type x w l nf strips gate bulk args} {
    set opts [dict merge {narrow 0 long 0 evens 1 left 1 right 1 bottom 1} $args]
    set narrow [dict get $opts narrow]
    set left [dict get $opts left]
    set right [dict get $opts right]
    set bottom [dict get $opts bottom]

    # At W 0.15 the generator puts the poly contact's Metal1 0.17 um from the
    # diffusion contacts, so the contact is moved out by 0.06 um.
    if {$narrow} {
        set ix 0.73
        set iy 0.575
        set pitch 0.74
        set strip_half 0.105
        set pad_low 0.275
        set pad_high 0.435
        set extra {conn_gates 0 gate_to_polycont 0.28}
    } else {
        set ix [expr {$nf * 0.255 + 0.36}]
        if {[dict get $opts long]} {
            set ix [expr {$nf * ($l + 0.38) / 2.0 + 0.36}]
        }
        set iy [expr {$w / 2.0 + 0.44}]
        set pitch [expr {$l + 0.38}]
        set strip_half [expr {max($w / 2.0 - 0.07, 0.105)}]
        set pad_low [expr {$w / 2.0 + 0.14}]
        set pad_high [expr {$w / 2.0 + 0.30}]
        set extra {conn_gates 1}
    }
    set y [expr {$iy + 0.3}]
    place sg13g2::sg13_lv_$type $name $x $y w $w l $l nf $nf guard 1 \
        viagate 0 full_metal 0 gtc 0 glc $left grc $right gbc $bottom \
        evens [dict get $opts evens] {*}$extra

    ring_tie $x $y $ix $iy $left $right $bottom

    # sources and drains
    set count [llength $strips]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $strips $i]
        set sx [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        if {$net eq $bulk && ($i == 0 || $i == $count - 1)} {
            # The strap is kept short, so that no wide Metal1 runs beside the
            # next strip, which is only 0.21 um away.
            set strap [expr {min($strip_half, 0.4)}]
            if {$i == 0} {
                rect metal1 [expr {$x - $ix - 0.07}] [expr {$y - $strap}] [expr {$sx - 0.15}] [expr {$y + $strap}]
            } else {
                rect metal1 [expr {$sx + 0.15}] [expr {$y - $strap}] [expr {$x + $ix + 0.07}] [expr {$y + $strap}]
            }
            rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.45}] [expr {$sx + 0.1}] [expr {$y + 0.3}]
        } else {
            strip_up $net $sx $y
            # A narrow strip reaches over the open ring side for its Metal1 area.
            if {$i == 0 && !$left} {
                rect metal1 [expr {$x - $ix - 0.23}] [expr {$y - $strip_half}] [expr {$sx}] [expr {$y + $strip_half}]
            }
            if {$i == $count - 1 && !$right} {
                rect metal1 [expr {$sx}] [expr {$y - $strip_half}] [expr {$x + $ix + 0.23}] [expr {$y + $strip_half}]
            }
        }
    }

    # The lower gate contact is an island of Metal1 under the minimum area.
    if {$narrow} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - $iy - 0.2}] [expr {$x + 0.13}] [expr {$y - $pad_low}]
    } elseif {$nf == 1} {
        rect metal1 [expr {$x - 0.45}] [expr {$y - $pad_high}] [expr {$x + 0.45}] [expr {$y - $pad_low}]
    }

    # gate up over the ring and over to a column above the ring's right side
    if {$gate ne ""} {
        set jog [expr {$y + $iy + 0.5}]
        set column [expr {$x + $ix + 0.15}]
        rect metal1 [expr {$x - 0.1}] [expr {$y + $pad_low}] [expr {$x + 0.1}] [expr {$jog + 0.1}]
        rect metal1 [expr {$x - 0.1}] [expr {$jog - 0.1}] [expr {$column + 0.1}] [expr {$jog + 0.1}]
        gate_up $gate $column [expr {$jog - 0.1}]
    }
    return $y
}

# devices left to right, 0.5 um apart
set cursor 1.5
proc next {name type w l nf strips gate bulk args} {
    global cursor
    if {[dict exists $args narrow] && [dict get $args narrow]} {
        set half 1.03
    } elseif {[dict exists $args long] && [dict get $args long]} {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.66}]
    } else {
        set half [expr {$nf * 0.255 + 0.66}]
    }
    set x [expr {$cursor + $half}]
    mos $name $type $x $w $l $nf $strips $gate $bulk {*}$args
    set cursor [expr {$x + $half + 0.5}]
    return $x
}

# Metal3 tracks from their leftmost to their rightmost riser
proc draw_tracks {} {
    global track_x track_y track_width
    dict for {net xs} $track_x {
        set y [dict get $track_y $net]
        set half 0.15
        if {[dict exists $track_width $net]} {
            set half [expr {[dict get $track_width $net] / 2.0}]
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.15}] [expr {$y + $half}]
    }
}

# label, made a port where asked
proc tag {name layer x y {port 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# label over a box, made a port
proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# NAME.gds with the resistor markers
# Magic writes no EXTBlock, without which a poly resistor is no device, so the
# marker is added in a copy and only that copy becomes NAME.gds.
proc write_marked {name} {
    gds write ${name}_magic
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} {
        set python $::env(PYTHON_EXE)
    }
    exec $python [file join $::row_dir extblock.py] ${name}_magic.gds $name.gds
}
