# Spectrum and per-period amplitude of a captured waveform (time, value rows)

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::spectrum {}

# Values of a capture, checked for an even time step
proc ::spectrum::read_capture {path} {
    set rows [dict get [::meas::read_table $path] rows]
    if {[llength [lindex $rows 0]] != 2} { error "$path: expected two columns, time and value" }
    if {[llength $rows] < 4} { error "$path: [llength $rows] samples, too few" }
    set step [expr {([lindex $rows end 0] - [lindex $rows 0 0]) / ([llength $rows] - 1)}]
    if {$step <= 0} { error "$path: time does not rise" }
    set values {}
    set index 0
    foreach row $rows {
        lassign $row time value
        if {abs($time - [lindex $rows 0 0] - $index * $step) > 1e-3 * $step} {
            error "$path: sample $index at $time s is off the even step of $step s"
        }
        lappend values $value
        incr index
    }
    return [dict create step $step start [lindex $rows 0 0] values $values]
}

# Peak amplitude in each bin 0 .. N/2 of N real samples (N a power of two), by a
# radix-2 FFT; bin k lies at k / (N step)
proc ::spectrum::amplitudes {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, expected a power of two"
    }
    set bits 0
    while {(1 << $bits) < $count} { incr bits }
    set real [lrepeat $count 0.0]
    set imag [lrepeat $count 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$k & (1 << $b)} { set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}] }
        }
        lset real $reversed [lindex $values $k]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos(-2.0 * $pi * $j / $size)}]
            set wi [expr {sin(-2.0 * $pi * $j / $size)}]
            for {set k $j} {$k < $count} {incr k $size} {
                set m [expr {$k + $half}]
                set xr [lindex $real $m]
                set xi [lindex $imag $m]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $k]
                set ui [lindex $imag $k]
                lset real $k [expr {$ur + $tr}]
                lset imag $k [expr {$ui + $ti}]
                lset real $m [expr {$ur - $tr}]
                lset imag $m [expr {$ui - $ti}]
            }
        }
    }
    set result [list [expr {abs([lindex $real 0]) / $count}]]
    for {set k 1} {$k <= $count / 2} {incr k} {
        set scale [expr {$k == $count / 2 ? 1.0 : 2.0}]
        lappend result [expr {$scale * hypot([lindex $real $k], [lindex $imag $k]) / $count}]
    }
    return $result
}

# Amplitude of the tone at FREQ over each whole period of a capture, as {end_time amplitude}
proc ::spectrum::per_period {capture freq} {
    set step [dict get $capture step]
    set per [expr {1.0 / ($freq * $step)}]
    if {abs($per - round($per)) > 1e-6 * $per || round($per) < 4} {
        error "spectrum: a period of $freq Hz is not a whole number of samples of $step s"
    }
    set per [expr {round($per)}]
    set values [dict get $capture values]
    set start [dict get $capture start]
    set pi [expr {acos(-1.0)}]
    set periods {}
    for {set first 0} {$first + $per <= [llength $values]} {incr first $per} {
        set s 0.0
        set c 0.0
        for {set k $first} {$k < $first + $per} {incr k} {
            set phase [expr {2.0 * $pi * $freq * ($start + $k * $step)}]
            set value [lindex $values $k]
            set s [expr {$s + $value * sin($phase)}]
            set c [expr {$c + $value * cos($phase)}]
        }
        lappend periods [list [expr {$start + ($first + $per) * $step}] [expr {2.0 * hypot($s, $c) / $per}]]
    }
    return $periods
}

# Time from EVENT to the end of the first period after which the per-period amplitude
# stays within TOLERANCE volts of the last period before UNTIL; -1 when it never does.
# Returns that time and the final amplitude.
proc ::spectrum::settle_time {periods event until tolerance} {
    set inside {}
    foreach period $periods {
        lassign $period end amplitude
        if {$end > $event && $end <= $until} { lappend inside $period }
    }
    if {[llength $inside] < 2} { error "spectrum: fewer than two periods between $event and $until s" }
    set final [lindex $inside end 1]
    set settled -1
    foreach period $inside {
        lassign $period end amplitude
        if {abs($amplitude - $final) > $tolerance} {
            set settled -1
        } elseif {$settled < 0} {
            set settled [expr {$end - $event}]
        }
    }
    return [list $settled $final]
}
