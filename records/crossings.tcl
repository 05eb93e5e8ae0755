#!/usr/bin/env tclsh
# make crossings: each block's shortest benches at the corners of records/crossings.toml,
# one signoff sim a bench and corner, logs in build/crossings/, every row line gathered
# into build/crossings/summary.txt. A run that does not finish fails the target.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config records/crossings.toml
set benches {ac thd cmfb buffer offset headroom}
set samples [dict create offset 30]
set out build/crossings
file mkdir $out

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

set summary [open $out/summary.txt w]
set failed 0
foreach corner $corners {
    foreach bench $benches {
        set cmd [list signoff sim $config $bench --corner $corner]
        if {[dict exists $samples $bench]} { lappend cmd --samples [dict get $samples $bench] }
        set log $out/$corner.$bench.log
        set status ok
        if {[catch {exec {*}$cmd > $log 2>@1} err]} { set status "did not finish: [lindex [split $err \n] 0]" }
        set fh [open $log]
        set text [read $fh]
        close $fh
        set rows 0
        foreach line [split $text \n] {
            if {[regexp {^row } $line] || [regexp "^$bench $corner" $line]} {
                puts $summary "$corner $bench | $line"
                if {[regexp {^row } $line]} { incr rows }
            }
        }
        if {$status ne "ok" || ($rows == 0 && $bench ni {headroom})} {
            if {$status eq "ok"} { set status "printed no row" }
            puts $summary "$corner $bench | FAILED TO RUN: $status (log $log)"
            incr failed
        }
        puts "$corner $bench: $status"
        flush $summary
    }
}
close $summary
puts "crossings: summary in $out/summary.txt"
exit [expr {$failed > 0}]
