#!/usr/bin/env tclsh
# Types out the README's results table from a sign-off run's spec/values.csv
#   tclsh doc/results_table.tcl build/signoff/lazgmc/spec/values.csv ?signoff/lazgmc.toml?
# With the configuration, a row is marked "extracted core" where that configuration
# gives biquad_a a layout, since every filter bench instantiates biquad_a; signoff's
# own column still says schematic while other cells have no layout. The rows of the
# benches that build their nodes from schematics (cmfb_pm on the cmfb bench, headroom
# on the headroom bench) stay "schematic".

package require csv

lassign $argv path config
if {$path eq "" || ![file readable $path]} {
    puts stderr "usage: tclsh doc/results_table.tcl build/signoff/lazgmc/spec/values.csv ?signoff/lazgmc.toml?"
    exit 1
}
set core_drawn 0
if {$config ne ""} {
    if {![file readable $config]} {
        puts stderr "$config: cannot read"
        exit 1
    }
    set handle [open $config]
    set text [read $handle]
    close $handle
    if {[regexp {name = "biquad_a"\s*\nschematic = "[^"]*"\s*\nlayout = "([^"]+)"} $text -> layout]} {
        set core_drawn 1
    }
}
set handle [open $path]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex [::csv::split [lindex $lines 0]] 0] ne "row"} {
    puts stderr "$path: expected the header row,where,value,unit,netlist"
    exit 1
}

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set schematic_rows {cmfb_pm headroom}
set order {}
foreach line [lrange $lines 1 end] {
    lassign [::csv::split $line] row where value unit netlist
    # a bench run in both ranges gives "CORNER fc_mhz=N", one run a corner "CORNER"
    if {![regexp {^(\S+) fc_mhz=(\d+)(, .*)?$} $where -> corner range]} {
        if {![regexp {^(\S+)$} $where -> corner]} {
            puts stderr "$path: cannot read '$where'"
            exit 1
        }
        set range one
    }
    if {$row ni $order} { lappend order $row }
    if {$range eq "one"} { set one_run($row) 1 }
    set units($row) $unit
    set source($row) $netlist
    set figure($row,$corner,$range) [format %.4g $value]
}

puts "| row | unit | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $order {
    set cells {}
    foreach corner $corners {
        if {[info exists one_run($row)]} {
            lappend cells [expr {[info exists figure($row,$corner,one)] ? $figure($row,$corner,one) : "-"}]
            continue
        }
        set pair {}
        foreach range {1 4} {
            lappend pair [expr {[info exists figure($row,$corner,$range)] ? $figure($row,$corner,$range) : "-"}]
        }
        lappend cells [join $pair " / "]
    }
    set label $source($row)
    if {$core_drawn && $source($row) eq "schematic" && $row ni $schematic_rows} { set label "extracted core" }
    puts "| $row ($label) | $units($row) | [join $cells { | }] |"
}
