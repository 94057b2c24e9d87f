# Pad clamp with its trigger inverter and gate hold-down
load clamp

source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

# block outline
# Mclamp is one row of nf fingers of w um. Its strips sit at 0.51 um pitch from
# x = x0, drains on the even ones, and reach half - 0.135 um either side of y = 0.
set w 4
set nf 100
set half [expr {$w / 2.0}]
set x0 [expr {-$nf / 2.0 * 0.51}]
set bus_edge [expr {0.15 - $x0}]
set left [expr {$x0 - 1.45}]
set right [expr {1.45 - $x0}]
set bottom [expr {-$half - 2.2}]
set top [expr {$half + 12.5}]
# top of the gate bus's vias, where the wires from the trigger land
set gate_top [expr {$half + 1.5}]

# devices
place sg13g2::sg13_lv_nmos mclamp 0 0 w $w l 0.13 nf $nf guard 1 viagate 100 conn_gates 1
set mp1_y [expr {$half + 7.3}]
place sg13g2::sg13_lv_pmos mp1 0 $mp1_y w 7 l 0.13 nf 4 guard 1 viagate 100 conn_gates 1
set mn1_x 4.0
set mn1_y [expr {$half + 4.6}]
place sg13g2::sg13_lv_nmos mn1 $mn1_x $mn1_y w 1 l 0.13 nf 1 guard 1 viagate 100 conn_gates 1
set rgc_x 6.6
set rgc_y [expr {$half + 5.0}]
place sg13g2::rppd rgc $rgc_x $rgc_y w 0.5 l 1.7 bar 0

# clamp drains and sources
# PAD takes the upper half of every drain strip and CLAMP_SOURCE the lower half of
# every source strip, so each bus reaches all 100 fingers over a short vertical run.
rect metal3 [expr {-$bus_edge}] 0.35 $bus_edge [expr {$half - 0.135}]
rect metal3 [expr {-$bus_edge}] $bottom $bus_edge -0.35
for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$x0 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect via2 [expr {$x - 0.1}] 0.45 [expr {$x + 0.1}] [expr {$half - 0.235}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {0.235 - $half}] [expr {$x + 0.1}] -0.45
    }
}

# pad bus
rect metal4 [expr {-$bus_edge}] 0.35 $bus_edge $top
rect metal5 [expr {-$bus_edge}] 0.35 $bus_edge $top
rect metal6 [expr {-$bus_edge}] 0.82 $bus_edge $top
rect via3 [expr {0.1 - $bus_edge}] 0.45 [expr {$bus_edge - 0.1}] [expr {$half - 0.235}]
rect via4 [expr {0.1 - $bus_edge}] 0.45 [expr {$bus_edge - 0.1}] [expr {$top - 0.1}]
rect via5 [expr {0.45 - $bus_edge}] 1.25 [expr {$bus_edge - 0.45}] [expr {$top - 0.45}]

# source bus
rect metal4 [expr {-$bus_edge}] $bottom $bus_edge -0.35
rect metal5 [expr {-$bus_edge}] $bottom $bus_edge -0.35
rect metal6 [expr {-$bus_edge}] $bottom $bus_edge -0.82
rect via3 [expr {0.1 - $bus_edge}] [expr {$bottom + 0.1}] [expr {$bus_edge - 0.1}] -0.45
rect via4 [expr {0.1 - $bus_edge}] [expr {$bottom + 0.1}] [expr {$bus_edge - 0.1}] -0.45
rect via5 [expr {0.45 - $bus_edge}] [expr {$bottom + 0.45}] [expr {$bus_edge - 0.45}] -1.25

# gate bus
# The generator's bars above and below the fingers are widened and closed into a
# ring outside the guard ring. Mp1 feeds it at the middle of the upper side.
rect metal2 $left [expr {$half + 0.12}] $right [expr {$half + 1.6}]
rect metal2 $left [expr {-$half - 1.6}] $right [expr {-$half - 0.12}]
rect metal2 $left [expr {-$half - 1.6}] [expr {$left + 0.6}] [expr {$half + 1.6}]
rect metal2 [expr {$right - 0.6}] [expr {-$half - 1.6}] $right [expr {$half + 1.6}]
rect metal3 $x0 [expr {$half + 0.3}] [expr {-$x0}] [expr {$half + 1.6}]
rect via2 [expr {$x0 + 0.1}] [expr {$half + 0.4}] [expr {-$x0 - 0.1}] $gate_top

# trigger PMOS
# Sources and the n-well ring go up to the pad bus, drains down to the gate bus.
foreach x {-1.02 -0.51 0 0.51 1.02} {
    rect via2 [expr {$x - 0.1}] [expr {$mp1_y - 3.265}] [expr {$x + 0.1}] [expr {$mp1_y + 3.265}]
    rect metal3 [expr {$x - 0.14}] [expr {$mp1_y - 3.365}] [expr {$x + 0.14}] [expr {$mp1_y + 3.365}]
}
foreach x {-0.51 0.51} {
    rect via3 [expr {$x - 0.1}] [expr {$mp1_y - 3.265}] [expr {$x + 0.1}] [expr {$mp1_y + 3.265}]
}
foreach x {-1.02 0 1.02} {
    rect metal3 [expr {$x - 0.14}] $gate_top [expr {$x + 0.14}] $mp1_y
}
rect metal3 -1.16 $gate_top 1.16 [expr {$mp1_y - 3.7}]
# The ring is widened outwards on its left side only, where the wide-metal spacing
# to the fingers still holds.
rect metal1 -2.4 [expr {$mp1_y - 4.17}] -1.45 [expr {$mp1_y + 4.17}]
rect metal2 -2.4 [expr {$mp1_y - 4.1}] -1.6 [expr {$mp1_y + 4.1}]
rect metal3 -2.4 [expr {$mp1_y - 4.1}] -1.6 [expr {$mp1_y + 4.1}]
rect via1 -2.3 [expr {$mp1_y - 4.0}] -1.7 [expr {$mp1_y + 4.0}]
rect via2 -2.3 [expr {$mp1_y - 4.0}] -1.7 [expr {$mp1_y + 4.0}]
rect via3 -2.3 [expr {$mp1_y - 4.0}] -1.7 [expr {$mp1_y + 4.0}]

# trigger NMOS
rect metal1 [expr {$mn1_x + 0.125}] [expr {$mn1_y - 0.43}] [expr {$mn1_x + 0.845}] [expr {$mn1_y + 0.43}]
rect metal2 [expr {$mn1_x - 0.255}] [expr {$mn1_y - 0.95}] [expr {$mn1_x + 0.255}] [expr {$mn1_y - 0.62}]
rect via2 [expr {$mn1_x - 0.355}] [expr {$mn1_y - 0.3}] [expr {$mn1_x - 0.155}] [expr {$mn1_y + 0.3}]
rect metal3 [expr {$mn1_x - 0.4}] $gate_top [expr {$mn1_x - 0.11}] [expr {$mn1_y + 0.365}]

# hold-down resistor
rect metal1 [expr {$rgc_x - 0.23}] [expr {$rgc_y + 0.945}] [expr {$rgc_x + 0.23}] [expr {$rgc_y + 1.92}]
rect metal2 [expr {$rgc_x - 0.2}] [expr {$rgc_y + 0.905}] [expr {$rgc_x + 0.2}] [expr {$rgc_y + 1.32}]
rect metal2 [expr {$rgc_x - 0.2}] [expr {$rgc_y - 1.32}] [expr {$rgc_x + 0.2}] [expr {$rgc_y - 0.905}]
rect via2 [expr {$rgc_x - 0.1}] [expr {$rgc_y - 1.19}] [expr {$rgc_x + 0.1}] [expr {$rgc_y - 0.99}]
rect metal3 [expr {$rgc_x - 0.15}] $gate_top [expr {$rgc_x + 0.15}] [expr {$rgc_y - 0.905}]

# trigger input
rect metal2 1.0 [expr {$mp1_y + 3.62}] $right [expr {$mp1_y + 3.82}]
rect metal2 [expr {$mn1_x - 0.15}] [expr {$mn1_y + 0.62}] [expr {$mn1_x + 0.15}] [expr {$mp1_y + 3.82}]

# substrate ties
# Mn1's and the resistor's rings reach the clamp's ring at its right side. The strap
# keeps 0.23 um off the ring's upper side, which must stay narrow because its inner
# edge runs 0.185 um from the gate bar.
rect metal1 [expr {$mn1_x - 0.845}] [expr {$half + 0.9}] [expr {$mn1_x + 0.845}] [expr {$mn1_y - 1.01}]
rect metal1 [expr {$rgc_x - 0.89}] [expr {$half + 0.9}] [expr {$rgc_x + 0.89}] [expr {$rgc_y - 1.76}]
rect metal1 [expr {$mn1_x - 0.845}] [expr {$half + 0.9}] $right [expr {$half + 2.0}]
rect metal1 [expr {0.43 - $x0}] [expr {-$half - 0.67}] $right [expr {$half + 2.0}]

# ports and probed nets
pin PAD metal6 [expr {-$bus_edge}] [expr {$top - 2.0}] $bus_edge $top
pin VDD2_E metal2 [expr {$right - 0.6}] [expr {$mp1_y + 3.62}] $right [expr {$mp1_y + 3.82}]
pin CLAMP_SOURCE metal6 [expr {-$bus_edge}] $bottom $bus_edge [expr {$bottom + 2.0}]
pin VSS2 metal1 [expr {$right - 0.6}] [expr {-$half - 0.67}] $right [expr {$half + 2.0}]
box values 0 [format %.3fum [expr {$half + 0.4}]] 1um [format %.3fum $gate_top]
label gc c metal3

# resistor marker, added in a copy that becomes clamp.gds
write_marked clamp
quit -noprompt
