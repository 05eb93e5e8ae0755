# Types out a variant of the unit gm from gm's netlist: the same cell with another Rs
# or Cc. Usage: tclsh cells/gm_variant.tcl NAME GM_NETLIST VARIANT_NETLIST
#
# gm is biquad A's unit, drawn. Its Cc is small because Cc's lead, sized against the
# unit's lag for biquad B's Q of 1.31, lowered A's Q as the trim code raised f0 (by
# 3.2% at ss_cold), where A's mostly parasitic node ya already moves Q that way.
# gm_b is biquad B's unit with a larger Cc (0.14 pF), which holds B's Q within 2% over
# the code at the crossings too, from ss with bcs passives hot, where the lead is least,
# to ff with wcs passives hot. gm_g1 is g1 of biquad B: g1 sets only the
# passband gain, so its Gm may exceed g3's by both biquads' node x loss (the units'
# output conductance and the cmfb sense) without moving a pole. Gm rises by 0.6 of
# Rs's fall at k = 1.5.

# Rs halves and Cc side (um) of each variant
set variants {
    gm_b    {rs 14.58 cc 9.6}
    gm_g1   {rs 13.74 cc 9.6}
}

lassign $argv name source target
if {$target eq "" || ![dict exists $variants $name]} {
    puts stderr "usage: tclsh cells/gm_variant.tcl [join [dict keys $variants] |] GM_NETLIST VARIANT_NETLIST"
    exit 2
}
set rs [dict get $variants $name rs]
set cc [dict get $variants $name cc]
set handle [open $source]
set text [read $handle]
close $handle

set subckts 0
set resistors 0
set caps 0
set lines {}
foreach line [split $text \n] {
    if {[regsub {^\.subckt gm } $line ".subckt $name " line]} { incr subckts }
    if {[regexp {^XRs_[ab] } $line]} {
        if {![regsub { l=[0-9.e+-]+ } $line " l=${rs}e-6 " line]} {
            puts stderr "gm_variant: no length on '$line'"
            exit 1
        }
        incr resistors
    }
    if {[regexp {^XCc } $line]} {
        if {![regsub { w=[0-9.e+-]+ l=[0-9.e+-]+ } $line " w=${cc}e-6 l=${cc}e-6 " line]} {
            puts stderr "gm_variant: no size on '$line'"
            exit 1
        }
        incr caps
    }
    lappend lines $line
}
if {$subckts != 1 || $resistors != 2 || $caps != 1} {
    puts stderr "gm_variant: $source has $subckts gm subcircuits, $resistors Rs halves and $caps Cc, expected 1, 2 and 1"
    exit 1
}
set handle [open $target w]
puts -nonewline $handle [join $lines \n]
close $handle
