# Tests of meas/spectrum.tcl

source [file join meas spectrum.tcl]

namespace eval ::spectest {
    variable scratch [file join [pwd] build test_spectrum]
    variable twopi [expr {2.0 * acos(-1.0)}]
}
file delete -force $::spectest::scratch
file mkdir $::spectest::scratch

# Capture file of N samples at STEP seconds from a Tcl expression in t
proc ::spectest::capture {name count step expression} {
    set path [file join $::spectest::scratch $name.txt]
    set handle [open $path w]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        puts $handle [format "%.12e %.12e" $t [expr $expression]]
    }
    close $handle
    return $path
}

test spectrum_two_tones_known {
    set path [::spectest::capture two 256 1e-6 {0.3 * sin($::spectest::twopi * 5 * $t / 256e-6) + 0.01 * cos($::spectest::twopi * 17 * $t / 256e-6) + 0.2}]
    set bins [::spectrum::amplitudes [dict get [::spectrum::read_capture $path] values]]
    expr {[near [lindex $bins 5] 0.3 1e-9] && [near [lindex $bins 17] 0.01 1e-9]
        && [near [lindex $bins 0] 0.2 1e-9] && [lindex $bins 6] < 1e-9 && [llength $bins] == 129}
}
test_error spectrum_count_not_power_of_two {*power of two*} {
    ::spectrum::amplitudes [lrepeat 100 0.0]
}
test_error spectrum_uneven_time_refused {*off the even step*} {
    set path [file join $::spectest::scratch uneven.txt]
    set handle [open $path w]
    puts $handle "0 0\n1e-6 1\n2e-6 0\n3.5e-6 1\n4e-6 0"
    close $handle
    ::spectrum::read_capture $path
}
test_error spectrum_garbled_refused {*not a number*} {
    set path [file join $::spectest::scratch garbled.txt]
    set handle [open $path w]
    puts $handle "0 0\n1e-6 1x\n2e-6 0\n3e-6 1"
    close $handle
    ::spectrum::read_capture $path
}

# A tone of 1 V that steps to 0.5 V at 40 us: per-period amplitudes and the settle time
test spectrum_period_amplitude_and_settle {
    set path [::spectest::capture step 1000 1e-7 {($t < 40e-6 ? 1.0 : 0.5) * sin($::spectest::twopi * 1e5 * $t)}]
    set periods [::spectrum::per_period [::spectrum::read_capture $path] 1e5]
    lassign [::spectrum::settle_time $periods 40e-6 100e-6 0.01] settled final
    expr {[llength $periods] == 10 && [near [lindex $periods 0 1] 1.0 1e-9]
        && [near $final 0.5 1e-9] && [near $settled 10e-6 1e-9]}
}
# A rising step settles too, so the test above does not pass on a falling one alone
test spectrum_settle_rising {
    set path [::spectest::capture rise 1000 1e-7 {($t < 30e-6 ? 0.2 : 0.8) * sin($::spectest::twopi * 1e5 * $t)}]
    set periods [::spectrum::per_period [::spectrum::read_capture $path] 1e5]
    lassign [::spectrum::settle_time $periods 30e-6 100e-6 0.01] settled final
    expr {[near $final 0.8 1e-9] && [near $settled 10e-6 1e-9]}
}
test_error spectrum_period_not_whole {*whole number*} {
    set path [::spectest::capture odd 64 1e-7 {sin($t)}]
    ::spectrum::per_period [::spectrum::read_capture $path] 3e5
}
