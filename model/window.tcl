#!/usr/bin/env tclsh
# Runs the model bench at one corner and range, and fails when the model's own
# cutoff lies outside the specification's cutoff window

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas common.tcl]

namespace eval ::window {}

# fc_ratio_model from what `signoff sim` printed for the bench's one run
proc ::window::model_ratio {output} {
    set found [regexp -all -inline -line {^model \S+ fc_mhz=\S+: .*$} $output]
    if {[llength $found] != 1} { error "expected one line of the model bench's figures, found [llength $found]" }
    if {![regexp {(?:^|[ ,])fc_ratio_model=([^,\s]+)} [lindex $found 0] -> text]} {
        error "the model bench printed no fc_ratio_model"
    }
    return [::meas::number $text fc_ratio_model]
}

# min and max of the cutoff row in a limits file
proc ::window::limits {path} {
    set text [::meas::slurp $path]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {[regexp -line {^name\s*=\s*"cutoff"\s*$} $block]} {
            if {![regexp -line {^min\s*=\s*(\S+)\s*$} $block -> low]
                    || ![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> high]} {
                error "$path: the cutoff row has no min and max"
            }
            return [list [::meas::number $low "cutoff min"] [::meas::number $high "cutoff max"]]
        }
    }
    error "$path: no cutoff row"
}

proc ::window::judge {ratio low high} {
    if {$ratio < $low || $ratio > $high} {
        return [list 0 "model cutoff $ratio of nominal is outside the specification's window of $low to $high"]
    }
    return [list 1 "model cutoff $ratio of nominal is within the specification's window of $low to $high"]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh model/window.tcl CORNER FC_MHZ"
        exit 2
    }
    lassign $argv corner fc_mhz
    cd $root
    if {[catch {
        set output [exec signoff sim signoff/lazgmc.toml model --corner $corner --at fc_mhz=$fc_mhz 2>@1]
    } message]} {
        puts stderr "window: the model bench failed: $message"
        exit 1
    }
    if {[catch {
        lassign [::window::limits [file join $root signoff lazgmc.limits.toml]] low high
        lassign [::window::judge [::window::model_ratio $output] $low $high] inside text
    } message]} {
        puts stderr "window: $message"
        exit 1
    }
    puts "window: $text at $corner, fc_mhz=$fc_mhz"
    exit [expr {$inside ? 0 : 1}]
}
