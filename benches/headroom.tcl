#!/usr/bin/env tclsh
# Command bench: VDS and Vdsat of every transistor at the whole filter's operating point

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas headroom.tcl]
source [file join $root meas model_decks.tcl]
source [file join $root meas model_fit.tcl]

::meas::require_env headroom {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set run_dir $::env(SIGNOFF_DIR)

# device list from the hierarchy. A drawn cell comes extracted, with its devices
# renumbered and its drawn dummies added, so its operating point is taken from its
# schematic: the extraction adds capacitance only, which leaves DC as it is.
set netlist $::env(SIGNOFF_NETLIST)
set text [::meas::slurp $netlist]
set given [::headroom::subcircuits $text]
set levels {}
foreach {cell marker} {biquad_a xg1 bias xmnr_a} {
    if {![dict exists $given $cell]} {
        puts stderr "headroom: no subcircuit $cell in $netlist"
        exit 1
    }
    if {[lsearch -index 0 [dict get $given $cell] $marker] >= 0} { continue }
    set kept ""
    set skip 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set skip 1 }
        if {!$skip} { append kept $line \n }
        if {$skip && [regexp -nocase {^\.ends} $line]} { set skip 0 }
    }
    set text $kept
    lappend levels [file join $root build netlists $cell.lvs.spice]
    puts stderr "headroom: $cell is extracted; its operating point comes from its schematic"
}
set schematic_core [file join $run_dir cells_schematic_core.spice]
set handle [open $schematic_core w]
puts -nonewline $handle $text
close $handle
set levels [linsert $levels 0 $schematic_core]
lappend levels {*}[::meas::filter_levels $root]
set text ""
foreach path $levels { append text [::meas::slurp $path] \n }
set devices [::headroom::devices [::headroom::subcircuits $text] lazgmc xdut]
set fixed [::headroom::fixed_leaves [file join $root sizing devices.tcl]]
set probed {}
foreach device $devices {
    lassign $device path kind leaf
    if {![::headroom::is_fixed $leaf $fixed]} { lappend probed $path }
}

# deck: the testbench, with one probe per device in place of its marker line
set probes {}
foreach path $probed {
    lappend probes "let vds = @$path\[vds\]" "let vdss = @$path\[vdss\]" \
        "echo $path \$&vds \$&vdss >> devices.txt"
}
set bench [::meas::slurp [file join $root benches headroom.sp]]
if {[string first "\n* device probes\n" $bench] < 0} {
    puts stderr "headroom: benches/headroom.sp has no '* device probes' line"
    exit 1
}
set deck [open [file join $run_dir headroom.sp] w]
puts $deck "* lazgmc headroom at $::env(SIGNOFF_CORNER)"
puts $deck ".include $::env(SIGNOFF_HEADER)"
foreach path $levels { puts $deck ".include $path" }
puts $deck [string map [list "\n* device probes\n" "\n[join $probes \n]\n"] $bench]
close $deck

cd $run_dir
file delete -force devices.txt nodes.txt
if {[catch {exec ngspice -b headroom.sp >& headroom.log}] || ![file exists devices.txt]} {
    puts stderr "headroom: ngspice failed, see [file join $run_dir headroom.log]"
    exit 1
}

# node common mode against vcm, then the least margin and its device
if {[catch {
    set lines {}
    foreach line [split [string trim [::meas::slurp nodes.txt]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "nodes.txt: '$line'" }
        lappend lines [::meas::figure $name [::meas::number $value "nodes.txt $name"]]
    }
    set rows [::headroom::margins [::meas::slurp devices.txt] [llength $probed]]
    set report [open headroom.txt w]
    foreach row $rows {
        puts $report [format "%-60s %8.4f %8.4f %7.1f" {*}$row]
    }
    close $report
    lassign [lindex $rows 0] worst - - least
    lappend lines [::meas::figure headroom_mv $least]

    # the least margin of the cascodes that set the units' and the buffer's gain
    foreach {name pattern} {buffer_cascode_mv {\.xbuf\.xmb[cg]_} gm_cascode_mv {\.xgm\.xmnc_}} {
        lappend lines [::meas::figure $name [::headroom::least $rows $pattern]]
    }

    # each unit's output conductance over its Gm, what the cascode's room buys;
    # gm_unit_b differs from gm_unit only in Cc, which DC does not see
    foreach cell {gm_unit gm_unit_g1} tag {unit unit_g1} {
        set folder [file join $run_dir $tag]
        file mkdir $folder
        ::modeldecks::run $folder $tag [::modeldecks::unit $::env(SIGNOFF_HEADER) $netlist \
            [::meas::filter_levels $root] 1 0.5 0.005 0.2 $cell]
        set gm [dict get [::modelfit::unit_curve [dict get [::meas::read_table [file join $folder unit_curve.dat]] rows] 0.4] gm]
        set gout [dict get [::modelfit::unit_gout [dict get [::meas::read_table [file join $folder unit_gout.dat]] rows]] gout]
        lappend lines [::meas::figure ${tag}_gm_us [expr {$gm * 1e6}]]
        lappend lines [::meas::figure ${tag}_gout_us [expr {$gout * 1e6}]]
        lappend lines [::meas::figure ${tag}_gout_gm_pct [expr {100.0 * $gout / $gm}]]
    }
} message]} {
    puts stderr "headroom: $message"
    exit 1
}
puts stderr "headroom: least margin at $worst, table in [file join $run_dir headroom.txt]"
puts [join $lines \n]
