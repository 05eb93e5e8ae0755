# Common-mode excursion and recovery of each filter node at a range change of
# benches/range_change.sp, and the plate voltages just before it

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::range_change {
    variable usage "usage: tclsh meas/range_change.tcl FILE
  FILE is wrdata output with a header: time, cm_xa cm_ya cm_xb cm_yb cm_out, plate_xb
  plate_yb, and tchange and dwell (s) as columns. At tchange the range goes to 1 MHz and
  a dwell later back to 4 MHz. For each node and change (down, up), prints
  NODE_CHANGE_exc_mv (the largest step from the level before, signed) and
  NODE_CHANGE_rec_us (last time 10 mV or more from the level at the end of the dwell),
  then the plate voltages just before the change and tchange_us."
    variable nodes {cm_xa xa cm_ya ya cm_xb xb cm_yb yb cm_out out}
    variable plates {plate_xb xb plate_yb yb}
    # levels are averaged over this long before a change and before the dwell ends
    variable span 2e-6
    variable band 0.010
}

# Mean over the half-open span [from, to), so a step at a change counts after it only
proc ::range_change::mean {times values from to where} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t < $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} { error "$where: no samples from $from to $to s" }
    return [expr {$sum / $count}]
}

# excursion (V, signed) and recovery (s after the change) of one node at one change,
# over [at, at + dwell); the levels before and at the end are the means of the spans
# just before at and just before at + dwell
proc ::range_change::event {times values at dwell where} {
    variable span
    variable band
    set before [mean $times $values [expr {$at - $span}] $at $where]
    set end [expr {$at + $dwell}]
    set after [mean $times $values [expr {$end - $span}] $end $where]
    set excursion 0.0
    set last $at
    foreach t $times v $values {
        if {$t < $at || $t >= $end} continue
        if {abs($v - $before) > abs($excursion)} { set excursion [expr {$v - $before}] }
        if {abs($v - $after) >= $band} { set last $t }
    }
    return [list $excursion [expr {$last - $at}]]
}

# The one value of a column that must hold the same number on every row
proc ::range_change::constant {rows index name path} {
    set value [lindex $rows 0 $index]
    foreach row $rows {
        if {[lindex $row $index] != $value} { error "$path: column $name is not constant" }
    }
    return $value
}

proc ::range_change::measure {path} {
    variable nodes
    variable plates
    variable span
    set table [::meas::read_table $path]
    set header [dict get $table header]
    set rows [dict get $table rows]
    if {$header eq ""} { error "$path: no header line (set wr_vecnames)" }
    if {[lindex $header 0] ne "time"} { error "$path: first column is [lindex $header 0], not time" }
    set columns [dict create]
    foreach name [concat [dict keys $nodes] [dict keys $plates] tchange dwell] {
        set index [lsearch -exact $header $name]
        if {$index < 0} { error "$path: no column $name" }
        dict set columns $name $index
    }
    set at [constant $rows [dict get $columns tchange] tchange $path]
    set dwell [constant $rows [dict get $columns dwell] dwell $path]
    if {!($dwell > $span && $at > $span)} {
        error "$path: change at $at s with dwell $dwell s leaves no $span s level span"
    }
    set times {}
    foreach row $rows { lappend times [lindex $row 0] }
    set previous -1e300
    foreach t $times {
        if {$t < $previous} { error "$path: time $t falls back from $previous" }
        set previous $t
    }
    set stop [expr {$at + 2 * $dwell}]
    if {[lindex $times end] < $stop * (1 - 1e-6)} {
        error "$path: ends at [lindex $times end] s, before the dwell back in the 4 MHz range ends at $stop s"
    }

    set figures {}
    dict for {column node} $nodes {
        set values {}
        foreach row $rows { lappend values [lindex $row [dict get $columns $column]] }
        foreach {event time} [list down $at up [expr {$at + $dwell}]] {
            lassign [event $times $values $time $dwell "$path $column"] excursion recovery
            lappend figures ${node}_${event}_exc_mv [expr {1000.0 * $excursion}] \
                ${node}_${event}_rec_us [expr {1e6 * $recovery}]
        }
    }
    dict for {column node} $plates {
        set values {}
        foreach row $rows { lappend values [lindex $row [dict get $columns $column]] }
        set level [mean $times $values [expr {$at - 0.2e-6}] $at "$path $column"]
        lappend figures plate_${node}_mv [expr {1000.0 * $level}]
    }
    lappend figures tchange_us [expr {1e6 * $at}]
    return $figures
}

proc ::range_change::cli {arguments} {
    variable usage
    if {[llength $arguments] != 1} { error $usage }
    set lines {}
    foreach {name value} [measure [lindex $arguments 0]] {
        lappend lines [::meas::figure $name $value]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::main [info script] { ::range_change::cli $::argv }
}
