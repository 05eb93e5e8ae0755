#!/usr/bin/env tclsh
# Types out the tables of doc/records.rst from the logs of one run of make crossings
# (build/crossings/summary.txt) and of make range-change (build/range_change.log).
#   tclsh records/records_table.tcl crossings|range-change ?FILE?
# A missing file, a line that does not parse or a missing figure is an error.

proc slurp {path} {
    if {![file exists $path]} { error "$path: no such file" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# "name=value, name=value" after the first ": " of a bench line. signoff sim cuts a
# long line short with " and N more", so that tail is dropped first.
proc figures {line} {
    set result [dict create]
    set body [string range $line [expr {[string first ": " $line] + 2}] end]
    regsub { and [0-9]+ more$} $body "" body
    foreach pair [split $body ,] {
        set pair [string trim $pair]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]} {
            error "cannot read '$pair' in: $line"
        }
        dict set result $name $value
    }
    return $result
}

proc fmt {value} {
    if {![string is double -strict $value]} { error "'$value' is not a number" }
    return [format %.4g $value]
}

proc table {header rows} {
    set out ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append out [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $out
}

proc crossings {path} {
    set corners {}
    set data [dict create]
    set rows {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {![regexp {^(\S+) (\S+) \| (.*)$} $line -> corner bench rest]} { error "cannot read: $line" }
        if {$corner ni $corners} { lappend corners $corner }
        if {[regexp {^row (\S+), (.*)$} $rest -> row verdict]} {
            lappend rows [list $corner $row $verdict]
        } elseif {[regexp "^$bench $corner fc_mhz=(\\d+) mismatch: .*vos_mv=\\S+\\(sigma (\\S+)\\)" $rest -> range sigma]} {
            dict set data $corner $bench $range [dict create vos_sigma_mv $sigma]
        } elseif {[regexp "^$bench $corner fc_mhz=(\\d+): " $rest -> range]} {
            dict set data $corner $bench $range [figures $rest]
        } elseif {[regexp "^$bench $corner: " $rest]} {
            dict set data $corner $bench 0 [figures $rest]
        } elseif {[string match "FAILED TO RUN*" $rest]} {
            lappend rows [list $corner $bench $rest]
        } else {
            error "cannot read: $line"
        }
    }
    set pick {ac gain_db ac fc_ratio ac rejection_db thd thd_dbc cmfb pm_deg buffer closed_bw_hz offset vos_sigma_mv}
    set header {corner}
    set labels {gain_db "DC gain, dB" fc_ratio "cutoff, x nominal" rejection_db "rejection, dB"
        thd_dbc "THD, dBc" pm_deg "least cmfb margin, deg" closed_bw_hz "buffer closed-loop bandwidth, MHz"
        vos_sigma_mv "offset sigma, mV (30 samples)"}
    foreach {bench name} $pick { lappend header "[dict get $labels $name] (1 / 4 MHz)" }
    lappend header "least VDS - Vdsat, mV" "largest node CM error, mV"
    set lines {}
    foreach corner $corners {
        set line [list $corner]
        foreach {bench name} $pick {
            set pair {}
            foreach range {1 4} {
                if {![dict exists $data $corner $bench $range $name]} { error "$corner: no $bench $name at $range MHz" }
                set value [dict get $data $corner $bench $range $name]
                if {$name eq "closed_bw_hz"} { set value [expr {$value / 1e6}] }
                lappend pair [fmt $value]
            }
            lappend line [join $pair " / "]
        }
        if {![dict exists $data $corner headroom 0]} { error "$corner: no headroom figures" }
        set h [dict get $data $corner headroom 0]
        lappend line [fmt [dict get $h headroom_mv]]
        set worst 0.0
        foreach node {xa ya xb yb out} { set worst [expr {max($worst, abs([dict get $h ${node}_cm_mv]))}] }
        lappend line [fmt $worst]
        lappend lines $line
    }
    set out [table $header $lines]
    append out \n [table {corner row "what signoff sim printed"} $rows]
    return $out
}

proc range_change {path} {
    set lines {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {![regexp {^range_change (\S+) tchange=(\S+): } $line -> corner at]} continue
        set f [figures $line]
        foreach node {xa ya xb yb out} {
            set cells [list [fmt [dict get $f tchange_us]] $node]
            foreach event {down up} {
                lappend cells [fmt [dict get $f ${node}_${event}_exc_mv]] [fmt [dict get $f ${node}_${event}_rec_us]]
            }
            lappend lines $cells
        }
        lappend lines [list [fmt [dict get $f tchange_us]] "plates xb, yb (mV before the change)" \
            [fmt [dict get $f plate_xb_mv]] [fmt [dict get $f plate_yb_mv]] "" ""]
    }
    if {[llength $lines] == 0} { error "$path: no range_change line" }
    return [table {"change at, us" node "to 1 MHz: step, mV" "recovery, us" "back to 4 MHz: step, mV" "recovery, us"} $lines]
}

if {[catch {
    lassign $argv kind path
    switch $kind {
        crossings { puts [crossings [expr {$path eq "" ? "build/crossings/summary.txt" : $path}]] }
        range-change { puts [range_change [expr {$path eq "" ? "build/range_change.log" : $path}]] }
        default { error "usage: tclsh records/records_table.tcl crossings|range-change ?FILE?" }
    }
} message]} {
    puts stderr "records_table: $message"
    exit 1
}
