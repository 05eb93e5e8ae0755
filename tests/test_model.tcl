# Tests of the real-number model (model/lazgmc.sv) in Icarus

source [file join meas common.tcl]
source [file join model icarus.tcl]

namespace eval ::modeltest {
    variable cases [file join [pwd] tests cases model]
    variable scratch [file join [pwd] build test_model]
    variable butterworth [file join [pwd] tests cases model butterworth.params]
}
file delete -force $::modeltest::scratch
file mkdir $::modeltest::scratch

# Butterworth parameters with some lines changed: a dict of name to value, or to "" to drop it
proc ::modeltest::params {name changes {extra {}}} {
    variable butterworth
    variable scratch
    set handle [open $butterworth]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set kept {}
    foreach line $lines {
        set key [lindex $line 0]
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value ne ""} { lappend kept "$key $value" }
        } else {
            lappend kept $line
        }
    }
    set path [file join $scratch $name.params]
    set handle [open $path w]
    puts $handle [join [concat $kept $extra] \n]
    close $handle
    return $path
}

proc ::modeltest::sweep {name params range} {
    variable scratch
    set text [::model::simulate [file join model tb_sweep.sv] [file join $scratch $name] \
        [dict create PARAM_FILE $params RANGE $range]]
    return [::model::figures $text]
}

proc ::modeltest::probe {name params settings} {
    variable scratch
    variable cases
    set text [::model::simulate [file join $cases tb_probe.sv] [file join $scratch $name] \
        [dict merge [dict create PARAM_FILE $params] $settings]]
    return [::model::figures $text]
}

# Ideal Butterworth parameters give the nominal cutoff and unit gain in both ranges
set ::modeltest::fc {}
foreach range {0 1} {
    test model_butterworth_cutoff_range$range {
        set figures [::modeltest::sweep butterworth_$range $::modeltest::butterworth $range]
        dict set ::modeltest::fc $range [dict get $figures fc_hz]
        expr {[near [dict get $figures fc_ratio] 1.0 0.01] && [near [dict get $figures gain_db] 0.0 0.01]}
    }
}

test model_range_moves_cutoff_by_four {
    set ratio [expr {[dict get $::modeltest::fc 1] / [dict get $::modeltest::fc 0]}]
    near $ratio 4.0 0.04
}

# Halving every capacitance doubles the cutoff, so a factor of 2 in C is seen
test model_cutoff_follows_capacitance {
    set changes {}
    foreach node {xa ya xb yb} {
        foreach band {1mhz 4mhz} {
            set value [exec awk "\$1 == \"c_${node}_$band\" {print \$2}" $::modeltest::butterworth]
            dict set changes c_${node}_$band [expr {$value / 2.0}]
        }
    }
    set figures [::modeltest::sweep half_c [::modeltest::params half_c $changes] 0]
    near [dict get $figures fc_ratio] 2.0 0.02
}

# Output conductance on both nodes: each biquad passes Gm^2 / (Gm^2 + 2 g Gm + 4 g^2)
test model_gout_lowers_dc_gain {
    set figures [::modeltest::sweep lossy [::modeltest::params lossy {gout 2e-6}] 1]
    set expected [expr {40 * log10(80e-6 ** 2 / (80e-6 ** 2 + 2 * 2e-6 * 80e-6 + 4 * 2e-6 ** 2))}]
    near [dict get $figures gain_db] $expected 0.03
}

# 4 uS of extra loss on xa in the 4 MHz range only: biquad A loses 80/84 at DC there
test model_node_loss_lowers_dc_gain_in_its_range {
    set params [::modeltest::params node_loss {g_xa_4mhz 4e-6}]
    set lossy [::modeltest::sweep node_loss_4 $params 1]
    set other [::modeltest::sweep node_loss_1 $params 0]
    expr {[near [dict get $lossy gain_db] [expr {20 * log10(80.0 / 84.0)}] 0.03]
        && [near [dict get $other gain_db] 0.0 0.01]}
}

# Every unit leading by 1 ns at 4 MHz takes the cutoff to 0.954 of nominal, lagging by
# 1 ns to 1.046 (the same Butterworth filter solved in s); the 1 MHz range keeps its own
test model_unit_lead_and_lag_move_the_cutoff {
    set lead [::modeltest::sweep lead [::modeltest::params lead {unit_tau_4mhz 1e-9}] 1]
    set lag [::modeltest::sweep lag [::modeltest::params lag {unit_tau_4mhz -1e-9}] 1]
    set other [::modeltest::sweep lead_1 [::modeltest::params lead_1 {unit_tau_4mhz 1e-9}] 0]
    expr {[near [dict get $lead fc_ratio] 0.954 0.006] && [near [dict get $lag fc_ratio] 1.046 0.006]
        && [near [dict get $other fc_ratio] 1.0 0.01]}
}

test model_enable_low_passes_no_signal {
    set figures [::modeltest::probe disabled $::modeltest::butterworth \
        {ENABLE 0 AMPLITUDE 0.2 FREQ 2e5 T_US 20}]
    set live [::modeltest::probe enabled $::modeltest::butterworth \
        {ENABLE 1 AMPLITUDE 0.2 FREQ 2e5 T_US 20}]
    expr {[dict get $figures out_pp] == 0.0 && [dict get $figures outp_mean] == 0.0
        && [dict get $live out_pp] > 0.35}
}

test model_disabled_outputs_sit_at_their_parameters {
    set params [::modeltest::params off_levels {off_p_v 0.011 off_n_v 0.022 off_vcm_v 0.033}]
    set figures [::modeltest::probe off_levels $params {ENABLE 0 T_US 2}]
    expr {[near [dict get $figures outp_mean] 0.011 1e-9] && [near [dict get $figures outn_mean] 0.022 1e-9]
        && [near [dict get $figures vcm] 0.033 1e-9]}
}

# Offsets of g1 and g3 reach the output with opposite signs; g2 and gq only move x
foreach {unit sign} {a_g1 -1 a_g3 1 b_g1 -1 b_g3 1} {
    test model_offset_${unit}_at_output {
        set params [::modeltest::params offset_$unit [dict create vos_$unit 0.002]]
        set figures [::modeltest::probe offset_$unit $params {T_US 40}]
        near [dict get $figures out_dc] [expr {$sign * 0.002}] 2e-5
    }
}
test model_offset_a_g2_stays_inside {
    set params [::modeltest::params offset_a_g2 {vos_a_g2 0.002}]
    set figures [::modeltest::probe offset_a_g2 $params {T_US 40}]
    near [dict get $figures out_dc] 0.0 2e-6
}

# The odd curve compresses: a3 < 0 lowers the gain of a large tone
test model_curve_compresses_large_tone {
    set params [::modeltest::params curve {curve_a3 -2e-5 curve_vmax 0.5}]
    set small [::modeltest::probe curve_small $params {AMPLITUDE 0.02 FREQ 1e5 T_US 40}]
    set large [::modeltest::probe curve_large $params {AMPLITUDE 0.6 FREQ 1e5 T_US 40}]
    set ratio [expr {([dict get $large out_pp] / 0.6) / ([dict get $small out_pp] / 0.02)}]
    expr {$ratio < 0.97 && $ratio > 0.5}
}

# Refused parameter files
test_error model_missing_file_refused {*cannot open parameter file*} {
    ::modeltest::sweep missing [file join $::modeltest::scratch nothing.params] 0
}
test_error model_garbled_number_refused {*is not 'name value'*} {
    ::modeltest::sweep garbled [::modeltest::params garbled {gm 8e-5x}] 0
}
test_error model_missing_name_refused {*has no 'c_yb_4mhz'*} {
    ::modeltest::sweep short [::modeltest::params short {c_yb_4mhz ""}] 0
}
test_error model_unknown_name_refused {*unknown parameter 'gain'*} {
    ::modeltest::sweep unknown [::modeltest::params unknown {} {"gain 1"}] 0
}
test_error model_repeated_name_refused {*'gm' given twice*} {
    ::modeltest::sweep repeated [::modeltest::params repeated {} {"gm 1e-4"}] 0
}
test_error model_truncated_line_refused {*is not 'name value'*} {
    ::modeltest::sweep truncated [::modeltest::params truncated {} {"buf_gain"}] 0
}
