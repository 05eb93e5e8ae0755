# Tests of the measurement scripts in meas/

source [file join tests meas_helpers.tcl]

file delete -force $::meastest::scratch
file mkdir $::meastest::scratch

# Tian: ideal two-pole loop in ngspice

set ::meastest::nominal [::meastest::two_pole_margin 100 10e3 1e6]

test tian_two_pole_deck {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_nominal]]
    set result [::meastest::cli tian.tcl $folder -ugf pm_deg=loop.dat]
    set figures [::meastest::figures [lindex $result 1]]
    lassign $::meastest::nominal margin ugf
    expr {[lindex $result 0] == 0
          && [near [dict get $figures pm_deg] $margin 1.0]
          && [near [dict get $figures pm_deg_ugf_hz] $ugf [expr {0.01 * $ugf}]]}
}

test tian_two_pole_double_gain {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_double] \
        {loop_gain=100 loop_gain=200}]
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    set measured [dict get [::meastest::figures [lindex $result 1]] pm_deg]
    lassign [::meastest::two_pole_margin 200 10e3 1e6] expected
    expr {[near $measured $expected 1.0]
          && abs($measured - [lindex $::meastest::nominal 0]) > 5.0}
}

# Positive feedback at DC must read a margin of zero or less, never a healthy one
test tian_two_pole_positive_feedback {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_swapped] \
        {feedback=1 feedback=-1}]
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    set measured [dict get [::meastest::figures [lindex $result 1]] pm_deg]
    expr {[lindex $result 0] == 0 && $measured <= 0.0}
}

# Turning the whole probe round, with the current source and v() on its new + node, is
# the same probe from the other side of the break
test tian_two_pole_reversed_probe {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_reversed] \
        {"vinj x y" "vinj y x" "iinj 0 x" "iinj 0 y" "v(x)" "v(y)"}]
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    near [dict get [::meastest::figures [lindex $result 1]] pm_deg] [lindex $::meastest::nominal 0] 1.0
}

# Current injected at the - node of the probe
test tian_two_pole_miswired_probe {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_miswired] \
        {"iinj 0 x" "iinj 0 y" "v(x)" "v(y)"}]
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*never crosses 1*"
}

# The voltage run alone is off by the loading at the break, so Tian's T must not be
test tian_two_pole_loading_cancels {
    set folder [::meastest::simulate tian_two_pole.sp [::meastest::folder tian_loading]]
    set rows [dict get [::meas::read_table [file join $folder loop.dat]] rows]
    lassign [lindex $rows 0] frequency v1r v1i i1r i1i
    lassign [::tian::loop_gain [list $v1r $v1i] [list $i1r $i1i] \
        [lrange [lindex $rows 0] 5 6] [lrange [lindex $rows 0] 7 8]] real
    # voltage-only Tv = -v(y)/v(x) with v(y) = v(x) - 1
    set voltage_only [expr {(1.0 - $v1r) / $v1r}]
    expr {[near $real 100.0 0.5] && [near $voltage_only 201.0 1.0]}
}

test tian_differential_cm_dm {
    set folder [::meastest::simulate tian_differential.sp [::meastest::folder tian_differential]]
    set result [::meastest::cli tian.tcl $folder -ugf pm_cm_deg=cm_loop.dat pm_dm_deg=dm_loop.dat]
    set figures [::meastest::figures [lindex $result 1]]
    lassign [::meastest::two_pole_margin 50 10e3 1e6] cm_margin cm_ugf
    lassign [::meastest::two_pole_margin 100 10e3 1e6] dm_margin dm_ugf
    expr {[near [dict get $figures pm_cm_deg] $cm_margin 1.0]
          && [near [dict get $figures pm_dm_deg] $dm_margin 1.0]
          && [near [dict get $figures pm_cm_deg_ugf_hz] $cm_ugf [expr {0.01 * $cm_ugf}]]
          && [near [dict get $figures pm_dm_deg_ugf_hz] $dm_ugf [expr {0.01 * $dm_ugf}]]}
}

# Tian: synthetic probe files

test tian_synthetic_two_pole {
    set folder [::meastest::folder tian_synthetic]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole 300 1e3 2e6}
    set result [::meastest::cli tian.tcl $folder -ugf pm_deg=loop.dat]
    set figures [::meastest::figures [lindex $result 1]]
    lassign [::meastest::two_pole_margin 300 1e3 2e6] margin ugf
    expr {[near [dict get $figures pm_deg] $margin 1.0]
          && [near [dict get $figures pm_deg_ugf_hz] $ugf [expr {0.01 * $ugf}]]}
}

test tian_synthetic_repeated_scale {
    set folder [::meastest::folder tian_repeated]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole 300 1e3 2e6} repeated
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    lassign [::meastest::two_pole_margin 300 1e3 2e6] margin
    near [dict get [::meastest::figures [lindex $result 1]] pm_deg] $margin 1.0
}

test tian_synthetic_double_gain_differs {
    set folder [::meastest::folder tian_synthetic_double]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole 600 1e3 2e6}
    set measured [dict get [::meastest::figures \
        [lindex [::meastest::cli tian.tcl $folder pm_deg=loop.dat] 1]] pm_deg]
    lassign [::meastest::two_pole_margin 300 1e3 2e6] original
    lassign [::meastest::two_pole_margin 600 1e3 2e6] expected
    expr {[near $measured $expected 1.0] && abs($measured - $original) > 3.0}
}

test tian_synthetic_negative_gain {
    set folder [::meastest::folder tian_synthetic_negative]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole -300 1e3 2e6}
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    set measured [dict get [::meastest::figures [lindex $result 1]] pm_deg]
    expr {[lindex $result 0] == 0 && $measured <= 0.0}
}

# The least margin of several loops, whichever file holds it
proc ::meastest::least_pair {name first second} {
    set folder [::meastest::folder $name]
    ::meastest::write_probe [file join $folder a.dat] [::meastest::log_sweep 10 1e8 20] \
        [list ::meastest::two_pole {*}$first]
    ::meastest::write_probe [file join $folder b.dat] [::meastest::log_sweep 10 1e8 20] \
        [list ::meastest::two_pole {*}$second]
    ::meastest::cli tian.tcl $folder -least pm_deg pm_a=a.dat pm_b=b.dat
}

test tian_least_first_worse {
    lassign [::meastest::least_pair tian_least_first {3000 1e3 2e6} {300 1e3 2e6}] code output errors
    set figures [::meastest::figures $output]
    lassign [::meastest::two_pole_margin 3000 1e3 2e6] expected
    expr {$code == 0 && [near [dict get $figures pm_deg] $expected 1.0]
          && [dict get $figures pm_deg] < [dict get $figures pm_b] - 10.0
          && [string match "*margin of pm_a" $errors]}
}

test tian_least_second_worse {
    lassign [::meastest::least_pair tian_least_second {300 1e3 2e6} {3000 1e3 2e6}] code output errors
    set figures [::meastest::figures $output]
    lassign [::meastest::two_pole_margin 3000 1e3 2e6] expected
    expr {$code == 0 && [near [dict get $figures pm_deg] $expected 1.0]
          && [dict get $figures pm_deg] < [dict get $figures pm_a] - 10.0
          && [string match "*margin of pm_b" $errors]}
}

test tian_least_name_clash {
    set folder [::meastest::folder tian_least_clash]
    ::meastest::write_probe [file join $folder a.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole 300 1e3 2e6}
    ::meastest::failed [::meastest::cli tian.tcl $folder -least pm_a pm_a=a.dat] "*both the -least*"
}

test tian_least_missing_file {
    set folder [::meastest::folder tian_least_missing]
    ::meastest::write_probe [file join $folder a.dat] [::meastest::log_sweep 10 1e8 20] \
        {::meastest::two_pole 300 1e3 2e6}
    ::meastest::failed [::meastest::cli tian.tcl $folder -least pm_deg pm_a=a.dat pm_b=b.dat] "*no such file*"
}

# A resonance that the sweep steps over lifts the unwrapped phase by a turn: the margin
# at the crossing (464 kHz, phase -130 deg) must still read 50 deg, not 410
test tian_phase_turn_above {
    set folder [::meastest::folder tian_turn]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 1e3 1e7 40] \
        [list ::meastest::shaped {1e3 40 1e7 -20} {1e4 -30 1e5 100 {} -130}]
    set result [::meastest::cli tian.tcl $folder pm_deg=loop.dat]
    near [dict get [::meastest::figures [lindex $result 1]] pm_deg] 50.0 1.0
}

# |T| falls through 1 near 100 kHz, rises again near 400 kHz and falls for good near 3 MHz
set ::meastest::knots {1e3 40 1e5 -10 1e6 10 1e7 -20}
set ::meastest::crossings [list \
    [::meastest::shaped_crossing 1e3 40 1e5 -10] \
    [::meastest::shaped_crossing 1e5 -10 1e6 10] \
    [::meastest::shaped_crossing 1e6 10 1e7 -20]]

foreach {case phases worst_margin worst_crossing} {
    tian_crossings_worst_last {2e5 -120 1e6 -100 {} -150} 30 2
    tian_crossings_worst_first {2e5 -150 1e6 -100 {} -120} 30 0
} {
    test $case [string map [list @PHASES@ [list $phases] @MARGIN@ $worst_margin \
            @CROSSING@ $worst_crossing @NAME@ $case] {
        set folder [::meastest::folder @NAME@]
        ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 1e3 1e7 50] \
            [list ::meastest::shaped $::meastest::knots @PHASES@]
        set result [::meastest::cli tian.tcl $folder -ugf pm_deg=loop.dat]
        set figures [::meastest::figures [lindex $result 1]]
        set ugf [lindex $::meastest::crossings @CROSSING@]
        expr {[near [dict get $figures pm_deg] @MARGIN@ 0.01]
              && [near [dict get $figures pm_deg_ugf_hz] $ugf [expr {0.01 * $ugf}]]}
    }]
}

test tian_upward_crossing_counts {
    set gains {}
    foreach frequency [::meastest::log_sweep 1e3 1e7 50] {
        lappend gains $frequency {*}[::meastest::shaped $::meastest::knots \
            {2e5 -120 1e6 -170 {} -120} $frequency]
    }
    lassign [::tian::margin $gains] margin ugf
    set expected [lindex $::meastest::crossings 1]
    expr {[near $margin 10.0 0.01] && [near $ugf $expected [expr {0.01 * $expected}]]}
}

test_error tian_no_crossing_high "*never crosses 1*" {
    set gains {}
    foreach frequency [::meastest::log_sweep 10 1e4 20] {
        lappend gains $frequency {*}[::meastest::two_pole 300 1e3 2e6 $frequency]
    }
    ::tian::margin $gains
}

test tian_no_crossing_cli {
    set folder [::meastest::folder tian_no_crossing]
    ::meastest::write_probe [file join $folder loop.dat] [::meastest::log_sweep 10 1e4 20] \
        {::meastest::two_pole 300 1e3 2e6}
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*never crosses 1*"
}

# Tian: bad input

proc ::meastest::good_probe {name} {
    set folder [folder $name]
    write_probe [file join $folder loop.dat] [log_sweep 10 1e8 20] {::meastest::two_pole 300 1e3 2e6}
    return $folder
}

# Replaces one field of one line of a file
proc ::meastest::garble {path line field value} {
    set lines [split [contents $path] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $line]]
    lset fields $field $value
    lset lines $line " [join $fields {  }] "
    write $path [join $lines \n]
}

test tian_missing_file {
    ::meastest::failed [::meastest::cli tian.tcl [::meastest::folder tian_missing] pm_deg=loop.dat] \
        "*no such file*"
}

test tian_empty_file {
    set folder [::meastest::folder tian_empty]
    ::meastest::write [file join $folder loop.dat] ""
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*empty*"
}

test tian_garbled_number {
    set folder [::meastest::good_probe tian_garbled]
    ::meastest::garble [file join $folder loop.dat] 40 3 "4.1x3e-02"
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*line 41*not a number*"
}

test tian_nan {
    set folder [::meastest::good_probe tian_nan]
    ::meastest::garble [file join $folder loop.dat] 50 2 nan
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*not a number*"
}

test tian_truncated_line {
    set folder [::meastest::good_probe tian_truncated]
    set path [file join $folder loop.dat]
    set text [::meastest::contents $path]
    ::meastest::write $path [string range $text 0 [expr {[string length $text] / 2}]]
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*trunc*"
}

test tian_wrong_columns {
    set folder [::meastest::folder tian_columns]
    ::meastest::write [file join $folder loop.dat] " 1e3 0.1 0.2 0.3 0.4 \n 2e3 0.1 0.2 0.3 0.4 \n"
    ::meastest::failed [::meastest::cli tian.tcl $folder pm_deg=loop.dat] "*5 columns, expected 9*"
}

test tian_bad_argument {
    ::meastest::failed [::meastest::cli tian.tcl [::meastest::folder tian_argument] loop.dat] \
        "*usage*"
}

# THD: two-tone deck and the hand-written table

test thd_one_percent_deck {
    set folder [::meastest::simulate thd_two_tone.sp [::meastest::folder thd_one]]
    set result [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt]
    expr {[lindex $result 0] == 0
          && [near [dict get [::meastest::figures [lindex $result 1]] thd_dbc] -40.0 0.2]}
}

test thd_harmonics_match_stated {
    set folder [::meastest::simulate thd_two_tone.sp [::meastest::folder thd_stated]]
    set table [::thd::parse [::meastest::contents [file join $folder fourier.txt]]]
    set ours [expr {20.0 * log10([::thd::ratio $table])}]
    set stated [expr {20.0 * log10([dict get $table thd_percent] / 100.0)}]
    expr {[dict get $table count] >= 10 && [near $ours $stated 0.01]}
}

test thd_two_percent_deck {
    set folder [::meastest::simulate thd_two_tone.sp [::meastest::folder thd_two] \
        {"sin(0 0.01 600k)" "sin(0 0.02 600k)"}]
    set measured [dict get [::meastest::figures \
        [lindex [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] 1]] thd_dbc]
    expr {[near $measured -33.98 0.2] && abs($measured + 40.0) > 5.0}
}

# Harmonics 0.006 and 0.008 on a fundamental of 2 make 0.5 %, -46.02 dBc
test thd_hand_table {
    set folder [::meastest::folder thd_hand]
    file copy [file join $::meastest::cases fourier_hand.txt] [file join $folder fourier.txt]
    set result [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt]
    near [dict get [::meastest::figures [lindex $result 1]] thd_dbc] -46.0206 0.001
}

test thd_hand_table_two_harmonics {
    set table [::thd::parse [::meastest::contents [file join $::meastest::cases fourier_hand.txt]]]
    near [expr {20.0 * log10([::thd::ratio $table 2])}] [expr {20.0 * log10(0.003)}] 0.001
}

test thd_missing_file {
    ::meastest::failed [::meastest::cli thd.tcl [::meastest::folder thd_missing] thd_dbc=fourier.txt] \
        "*no such file*"
}

test thd_truncated_table {
    set folder [::meastest::folder thd_truncated]
    set lines [split [::meastest::contents [file join $::meastest::cases fourier_hand.txt]] \n]
    ::meastest::write [file join $folder fourier.txt] [join [lrange $lines 0 9] \n]\n
    ::meastest::failed [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] "*truncated*"
}

test thd_garbled_number {
    set folder [::meastest::folder thd_garbled]
    set text [::meastest::contents [file join $::meastest::cases fourier_hand.txt]]
    ::meastest::write [file join $folder fourier.txt] [string map {0.008 0.0x8} $text]
    ::meastest::failed [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] "*not a number*"
}

test thd_stated_disagrees {
    set folder [::meastest::folder thd_disagree]
    set text [::meastest::contents [file join $::meastest::cases fourier_hand.txt]]
    ::meastest::write [file join $folder fourier.txt] [string map {"THD: 0.5 %" "THD: 1 %"} $text]
    ::meastest::failed [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] "*states*"
}

test thd_two_tables {
    set folder [::meastest::folder thd_two_tables]
    set text [::meastest::contents [file join $::meastest::cases fourier_hand.txt]]
    ::meastest::write [file join $folder fourier.txt] $text$text
    ::meastest::failed [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] "*2 fourier tables*"
}

test thd_not_fourier {
    set folder [::meastest::folder thd_not_fourier]
    ::meastest::write [file join $folder fourier.txt] " 1e3 4e-9 \n"
    ::meastest::failed [::meastest::cli thd.tcl $folder thd_dbc=fourier.txt] "*Fourier analysis*"
}

# Noise: a resistor in ngspice and synthetic white densities

set ::meastest::boltzmann 1.380649e-23

proc ::meastest::thermal_uv {resistance low high} {
    expr {1e6 * sqrt(4.0 * $::meastest::boltzmann * 300.15 * $resistance * ($high - $low))}
}

test noise_resistor_deck {
    set folder [::meastest::simulate noise_resistor.sp [::meastest::folder noise_resistor]]
    set result [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat]
    set expected [::meastest::thermal_uv 1e3 1e3 1e6]
    expr {[lindex $result 0] == 0 && [near [dict get [::meastest::figures [lindex $result 1]] vn_uvrms] \
          $expected [expr {0.01 * $expected}]]}
}

test noise_resistor_double_power {
    set single [::meastest::simulate noise_resistor.sp [::meastest::folder noise_single]]
    set double [::meastest::simulate noise_resistor.sp [::meastest::folder noise_double] \
        {"rnoise in out 1k" "rnoise in out 2k"}]
    set ratio [expr {[::noise::measure [file join $double noise.dat]]
                     / [::noise::measure [file join $single noise.dat]]}]
    near $ratio [expr {sqrt(2.0)}] 0.005
}

proc ::meastest::write_density {path frequencies density} {
    set text ""
    foreach frequency $frequencies {
        append text [format " %.8e  %.8e \n" $frequency $density]
    }
    write $path $text
}

# 7 points a decade, so both band edges fall between points
test noise_synthetic_white {
    set folder [::meastest::folder noise_white]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 7] 10e-9
    set result [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat]
    set expected [expr {10e-3 * sqrt(1e6 - 1e3)}]
    near [dict get [::meastest::figures [lindex $result 1]] vn_uvrms] $expected [expr {0.01 * $expected}]
}

test noise_synthetic_double_power {
    set folder [::meastest::folder noise_white_double]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 7] \
        [expr {10e-9 * sqrt(2.0)}]
    set measured [::noise::measure [file join $folder noise.dat]]
    near $measured [expr {sqrt(2.0) * 10e-3 * sqrt(1e6 - 1e3)}] 0.01
}

test noise_band_option {
    set folder [::meastest::folder noise_band]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 7] 10e-9
    set result [::meastest::cli noise.tcl $folder -band 2e3 5e5 vn_uvrms=noise.dat]
    set expected [expr {10e-3 * sqrt(5e5 - 2e3)}]
    near [dict get [::meastest::figures [lindex $result 1]] vn_uvrms] $expected [expr {1e-4 * $expected}]
}

# A density falling as 1/f between points checks the edge interpolation in log-log
test noise_edge_interpolation {
    set points {}
    foreach frequency {1e2 1e4 1e6} {
        lappend points $frequency [expr {1e-6 / sqrt($frequency)}]
    }
    set low 1e3
    set high 2e3
    set edge_low [expr {1e-12 / $low}]
    set edge_high [expr {1e-12 / $high}]
    set expected [expr {sqrt(0.5 * ($edge_low + $edge_high) * ($high - $low))}]
    near [::noise::integrate $points $low $high] $expected [expr {1e-9 * $expected}]
}

test noise_band_below_data {
    set folder [::meastest::folder noise_below]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 2e3 1e7 10] 10e-9
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*outside the data*"
}

test noise_band_above_data {
    set folder [::meastest::folder noise_above]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 5e5 10] 10e-9
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*outside the data*"
}

test noise_missing_file {
    ::meastest::failed [::meastest::cli noise.tcl [::meastest::folder noise_missing] vn_uvrms=noise.dat] \
        "*no such file*"
}

test noise_garbled_number {
    set folder [::meastest::folder noise_garbled]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 10] 10e-9
    ::meastest::garble [file join $folder noise.dat] 12 1 "1.0e-0g8"
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*line 13*not a number*"
}

test noise_nan {
    set folder [::meastest::folder noise_nan]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 10] 10e-9
    ::meastest::garble [file join $folder noise.dat] 20 1 "-nan"
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*not a number*"
}

test noise_two_spectra {
    set folder [::meastest::folder noise_columns]
    ::meastest::write [file join $folder noise.dat] " 1e3 4e-9 1e3 4e-9 \n 1e6 4e-9 1e6 4e-9 \n"
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*4 columns, expected 2*"
}

test noise_falling_frequency {
    set folder [::meastest::folder noise_falling]
    ::meastest::write [file join $folder noise.dat] " 1e2 4e-9 \n 1e7 4e-9 \n 1e6 4e-9 \n"
    ::meastest::failed [::meastest::cli noise.tcl $folder vn_uvrms=noise.dat] "*does not rise*"
}

# Relative names resolve against SIGNOFF_DIR, absolute names stand
test noise_absolute_path {
    set folder [::meastest::folder noise_absolute]
    ::meastest::write_density [file join $folder noise.dat] [::meastest::log_sweep 100 1e7 7] 10e-9
    set result [::meastest::cli noise.tcl [::meastest::folder noise_elsewhere] \
        vn_uvrms=[file join $folder noise.dat]]
    expr {[lindex $result 0] == 0 && [dict exists [::meastest::figures [lindex $result 1]] vn_uvrms]}
}

# Least margin of a device group (meas/headroom.tcl)
source [file join meas headroom.tcl]

test headroom_least_group_both_orders {
    set rows {{n.xdut.xbuf.xmbc_pa 0.10 0.13 -30.0} {n.xdut.xbuf.xmbi_pa 0.22 0.13 90.0}
        {n.xdut.xbuf.xmbg_na 0.20 0.13 70.0} {n.xdut.xa.xg1.xgm.xmnc_pa 0.11 0.12 -10.0}}
    set forward [::headroom::least $rows {\.xbuf\.xmb[cg]_}]
    set backward [::headroom::least [lreverse $rows] {\.xbuf\.xmb[cg]_}]
    expr {$forward == -30.0 && $backward == -30.0
        && [::headroom::least $rows {\.xgm\.xmnc_}] == -10.0}
}
test_error headroom_least_no_device_refused {*no device matches*} {
    ::headroom::least {{n.xdut.xbuf.xmbi_pa 0.22 0.13 90.0}} {\.xgm\.xmnc_}
}
