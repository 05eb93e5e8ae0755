# Types out gm_g1, the input unit g1 of each biquad, from gm's netlist: the same
# cell with a shorter Rs. g1 sets only the passband gain, so its Gm may exceed g3's
# by node x's DC loss (the units' output conductance and the cmfb sense) without
# moving a pole. Usage: tclsh cells/gm_g1.tcl GM_NETLIST GM_G1_NETLIST

# Rs halves of g1 (um) against gm's 14.58: Gm rises by 0.6 of Rs's fall (k = 1.5)
set rs_length 14.16

lassign $argv source target
if {$target eq ""} {
    puts stderr "usage: tclsh cells/gm_g1.tcl GM_NETLIST GM_G1_NETLIST"
    exit 2
}
set handle [open $source]
set text [read $handle]
close $handle

set subckts 0
set resistors 0
set lines {}
foreach line [split $text \n] {
    if {[regsub {^\.subckt gm } $line {.subckt gm_g1 } line]} { incr subckts }
    if {[regexp {^XRs_[ab] } $line]} {
        if {![regsub { l=[0-9.e+-]+ } $line " l=${rs_length}e-6 " line]} {
            puts stderr "gm_g1: no length on '$line'"
            exit 1
        }
        incr resistors
    }
    lappend lines $line
}
if {$subckts != 1 || $resistors != 2} {
    puts stderr "gm_g1: $source has $subckts gm subcircuits and $resistors Rs halves, expected 1 and 2"
    exit 1
}
set handle [open $target w]
puts -nonewline $handle [join $lines \n]
close $handle
