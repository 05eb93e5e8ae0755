# Tests of meas/range_change.tcl on synthetic common-mode records with known answers

source [file join meas range_change.tcl]
source [file join tests meas_helpers.tcl]
file mkdir $::meastest::scratch

namespace eval ::rctest {
    variable columns {cm_xa cm_ya cm_xb cm_yb cm_out plate_xb plate_yb}
}

# A record with the change at 5 us and a 5 us dwell, 5 ns steps to stop. Every column
# sits at 0.6 V, except the disturbances given as column {time step tau ...}: from time
# on, a column moves by step and returns over tau; tau 0 keeps it moved, and a negative
# tau makes it a rise to a new level step with time constant |tau|.
proc ::rctest::record {name disturbances {stop 15e-6} {change 5e-6} {dwell 5e-6}} {
    variable columns
    set text "time [join $columns { }] tchange dwell\n"
    for {set k 0} {$k * 5e-9 <= $stop * (1 + 1e-9)} {incr k} {
        set t [expr {$k * 5e-9}]
        set row [list [format %.6e $t]]
        foreach column $columns {
            set v 0.6
            if {[dict exists $disturbances $column]} {
                foreach {at step tau} [dict get $disturbances $column] {
                    if {$t < $at} continue
                    if {$tau == 0} {
                        set v [expr {$v + $step}]
                    } elseif {$tau > 0} {
                        set v [expr {$v + $step * exp(-($t - $at) / $tau)}]
                    } else {
                        set v [expr {$v + $step * (1.0 - exp(($t - $at) / $tau))}]
                    }
                }
            }
            lappend row [format %.9e $v]
        }
        lappend row $change $dwell
        append text [join $row " "] "\n"
    }
    set path [file join [::meastest::folder range_$name] range_change.dat]
    ::meastest::write $path $text
    return $path
}

# A 50 mV dip returning with tau 0.5 us: recovery into 10 mV after 0.5 ln 5 us
test range_change_dip_known {
    set figures [::range_change::measure [::rctest::record dip {cm_xa {5e-6 -0.05 0.5e-6}}]]
    expr {[near [dict get $figures xa_down_exc_mv] -50.0 0.3]
        && [near [dict get $figures xa_down_rec_us] [expr {0.5 * log(5.0)}] 0.02]
        && [near [dict get $figures ya_down_exc_mv] 0.0 1e-6]
        && [dict get $figures ya_down_rec_us] == 0.0
        && [near [dict get $figures tchange_us] 5.0 1e-9]}
}

# A rise reads positive, at the change where it happens only
test range_change_rise_sign {
    set figures [::range_change::measure [::rctest::record rise {cm_ya {10e-6 0.03 0.25e-6}}]]
    expr {[near [dict get $figures ya_up_exc_mv] 30.0 0.3]
        && [near [dict get $figures ya_up_rec_us] [expr {0.25 * log(3.0)}] 0.02]
        && [near [dict get $figures ya_down_exc_mv] 0.0 1e-6]}
}

# Twice the dip reads twice, and recovers ln 2 x tau later
test range_change_factor_two {
    set figures [::range_change::measure [::rctest::record double {cm_xb {5e-6 -0.1 0.5e-6}}]]
    expr {[near [dict get $figures xb_down_exc_mv] -100.0 0.6]
        && [near [dict get $figures xb_down_rec_us] [expr {0.5 * log(10.0)}] 0.02]}
}

# Recovery is into the level at the end of the dwell, not the level before
test range_change_new_level {
    set figures [::range_change::measure [::rctest::record level {cm_out {10e-6 0.02 -0.5e-6}}]]
    expr {[near [dict get $figures out_up_exc_mv] 20.0 0.1]
        && [near [dict get $figures out_up_rec_us] [expr {0.5 * log(2.0)}] 0.02]}
}

# The larger of a dip and an overshoot is kept, in either order
test range_change_larger_first {
    set figures [::range_change::measure [::rctest::record dip_first \
        {cm_yb {5e-6 -0.04 0 5.5e-6 0.065 0 6e-6 -0.025 0}}]]
    near [dict get $figures yb_down_exc_mv] -40.0 0.01
}
test range_change_larger_second {
    set figures [::range_change::measure [::rctest::record rise_second \
        {cm_yb {5e-6 -0.025 0 5.5e-6 0.065 0 6e-6 -0.04 0}}]]
    near [dict get $figures yb_down_exc_mv] 40.0 0.01
}

# Plate levels are read just before the change, and the change time from the record
test range_change_plate_levels {
    set figures [::range_change::measure [::rctest::record plate \
        {plate_xb {0 -0.2 0 4e-6 -0.3 0}} 22e-6 7e-6 7e-6]]
    expr {[near [dict get $figures plate_xb_mv] 100.0 0.01]
        && [near [dict get $figures plate_yb_mv] 600.0 0.01]
        && [near [dict get $figures tchange_us] 7.0 1e-9]}
}

test_error range_change_missing_column "*no column cm_out*" {
    set path [::rctest::record missing {}]
    ::meastest::write $path [string map {cm_out cm_other} [::meastest::contents $path]]
    ::range_change::measure $path
}

test_error range_change_short_record "*before the dwell back in the 4 MHz range ends*" {
    ::range_change::measure [::rctest::record short {} 12e-6]
}

test_error range_change_garbled_number "*is not a number*" {
    set path [::rctest::record garbled {}]
    ::meastest::write $path [regsub {\n1\.0000} [::meastest::contents $path] "\nx.0000"]
    ::range_change::measure $path
}

test_error range_change_change_not_constant "*column tchange is not constant*" {
    set path [::rctest::record moving {}]
    ::meastest::write $path [regsub { 5e-6 5e-6\n$} [::meastest::contents $path] " 6e-6 5e-6\n"]
    ::range_change::measure $path
}

test range_change_missing_file_fails {
    set folder [::meastest::folder range_none]
    ::meastest::failed [::meastest::cli range_change.tcl $folder nothing.dat] "*no such file*"
}
