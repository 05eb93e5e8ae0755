#!/usr/bin/env tclsh
# make crossings: each block's shortest benches at the corners of records/crossings.toml,
# one signoff sim a bench and corner, logs in build/crossings/, every row line gathered
# into build/crossings/summary.txt. A run that does not finish fails the target.
#   tclsh records/crossings.tcl ?CORNER ...?      all corners, or those named
#   tclsh records/crossings.tcl --summary ?CORNER ...?   the summary again from the logs
# Corners run side by side, JOBS at a time (default 4), each in its own run folder.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config records/crossings.toml
set benches {ac thd cmfb buffer offset headroom}
set samples [dict create offset 30]
set out build/crossings
file mkdir $out

# one corner, every bench in turn, each into build/crossings/CORNER.BENCH.log
proc run_corner {corner} {
    global config benches samples out
    foreach bench $benches {
        set cmd [list signoff sim $config $bench --corner $corner --out $out/run_$corner]
        if {[dict exists $samples $bench]} { lappend cmd --samples [dict get $samples $bench] }
        catch {exec {*}$cmd > $out/$corner.$bench.log 2>@1}
    }
    return [summarise_corner $corner]
}

# build/crossings/CORNER.summary from the corner's logs; the count of benches that did
# not finish. signoff sim exits non-zero when a row is missed too, which is a result
# here, so a run is judged by its log: it finished when it printed its figures and
# rows and no bench failed.
proc summarise_corner {corner} {
    global benches out
    set summary [open $out/$corner.summary w]
    set failed 0
    foreach bench $benches {
        set log $out/$corner.$bench.log
        set text ""
        if {[file exists $log]} {
            set fh [open $log]
            set text [read $fh]
            close $fh
        }
        set rows 0
        set figures 0
        foreach line [split $text \n] {
            if {[regexp {^row } $line] || [regexp "^$bench $corner" $line]} {
                puts $summary "$corner $bench | $line"
                if {[regexp {^row } $line]} { incr rows } else { incr figures }
            }
        }
        set status ok
        if {$text eq ""} {
            set status "no log"
        } elseif {$figures == 0 || [regexp -line {exited with|timed out|failed to} $text]} {
            set status "did not finish"
        } elseif {$rows == 0 && $bench ni {headroom}} {
            set status "printed no row"
        }
        if {$status ne "ok"} {
            puts $summary "$corner $bench | FAILED TO RUN: $status (log $log)"
            incr failed
        }
        puts "$corner $bench: $status"
    }
    close $summary
    return $failed
}

if {[lindex $argv 0] eq "--worker"} {
    exit [expr {[run_corner [lindex $argv 1]] > 0}]
}
set rebuild [expr {[lindex $argv 0] eq "--summary"}]
if {$rebuild} { set argv [lrange $argv 1 end] }

set corners {}
set f [open $config]
set inside 0
foreach line [split [read $f] \n] {
    if {[regexp {^\[\[corner\]\]} $line]} { set inside 1; continue }
    if {[regexp {^\[} $line]} { set inside 0 }
    if {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { lappend corners $name }
}
close $f
if {[llength $corners] == 0} { puts stderr "crossings: no corner in $config"; exit 1 }
if {[llength $argv] > 0} { set corners $argv }
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set failed 0
if {$rebuild} {
    foreach corner $corners { incr failed [summarise_corner $corner] }
} else {
    foreach corner $corners { file delete $out/$corner.summary }
}

# worker pool: each corner in a child of this script, JOBS at a time
set waiting $corners
set running 0
proc start_next {} {
    global waiting running jobs root
    while {$running < $jobs && [llength $waiting] > 0} {
        set corner [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        set pipe [open |[list [info nameofexecutable] [file join $root records crossings.tcl] --worker $corner 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list worker_output $pipe $corner]
        incr running
    }
}
proc worker_output {pipe corner} {
    global running failed done
    if {[gets $pipe line] >= 0} { puts $line; return }
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} { incr failed }
    incr running -1
    start_next
    if {$running == 0} { set done 1 }
}
if {!$rebuild} {
    start_next
    vwait done
}

# summary in the corners' order; a corner whose worker wrote nothing counts as failed
set summary [open $out/summary.txt w]
foreach corner $corners {
    if {![file exists $out/$corner.summary]} {
        puts $summary "$corner | FAILED TO RUN: no summary"
        incr failed
        continue
    }
    set fh [open $out/$corner.summary]
    puts -nonewline $summary [read $fh]
    close $fh
}
close $summary
puts "crossings: summary in $out/summary.txt"
exit [expr {$failed > 0}]
