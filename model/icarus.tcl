# Compiles the model with one of its testbenches in Icarus and runs it

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Returns what the run printed. Parameters of the testbench go in as -P overrides,
# strings quoted. Any compile error, $fatal or non-zero exit is an error here.
proc ::model::simulate {testbench folder parameters} {
    variable root
    file mkdir $folder
    set top [file rootname [file tail $testbench]]
    set command [list iverilog -g2012 -o [file join $folder $top.vvp]]
    dict for {name value} $parameters {
        if {![string is double -strict $value]} { set value "\"$value\"" }
        lappend command -P$top.$name=$value
    }
    lappend command [file join $root model lazgmc.sv] $testbench
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set log [file join $folder $top.log]
    if {[catch {exec vvp -n [file join $folder $top.vvp] > $log 2>@1}]} {
        error "model: $top stopped: [string trim [::model::tail $log]]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^(FATAL|ERROR|WARNING).*$} $text line]} {
        error "model: $top: $line"
    }
    return $text
}

proc ::model::tail {path} {
    if {![file exists $path]} { return "no log" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return [join [lrange $lines end-3 end] \n]
}

# "name = number" lines of a run, as a dict; any other line of that shape must parse
proc ::model::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            dict set figures $name [::meas::number [string trim $value] "model $name"]
        }
    }
    return $figures
}
