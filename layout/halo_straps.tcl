# Integrator's straps over the per-pad macro, for the chip's top level
#
# The macro leaves each clamp's drain bus and source as pins of its own, and
# the per-pad subcircuit puts the stress path's resistors between them. These
# straps join those pins on the chip. They are not part of the signed-off
# macro, since joining the pins shorts the resistors that its netlist carries.
#
# Squares that the resistors in the per-pad subcircuit stand for:
#   landing to either drain bus, TopMetal2  6.3 um over the 10 um landing, 0.63 sq
#   either source bus to its rail, TopMetal1  2.0 um over 51.3 um, 0.039 sq
load halo_straps
source [file join [file dirname [info script]] row.tcl]
box 0 0 0 0

gds readonly true
gds rescale false
gds read ../halo_macro/halo_macro.gds
load halo_straps
box 0 0 0 0
getcell halo_macro
identify xmacro
select clear

# landing to both drain buses
# A TopMetal2 sheet on each side of the landing, each under the 30 um at which
# TopMetal2 needs slits, with TopVia2 over each bus.
rect metal7 0 15.0 54.6 35.0
rect metal7 0 45.0 54.6 65.0
rect via6 3.8 15.5 54.1 28.2
rect via6 3.8 51.8 54.1 64.5

# sources to their rails
rect metal6 3.3 8.0 54.6 10.0
rect metal6 3.3 70.0 54.6 72.0

gds write halo_straps
quit -noprompt
