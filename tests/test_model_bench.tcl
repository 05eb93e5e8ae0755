# Tests of the model bench's fits and decks (meas/model_fit.tcl, meas/model_decks.tcl)

source [file join meas model_fit.tcl]
source [file join meas model_decks.tcl]

namespace eval ::benchtest {
    variable cases [file join [pwd] tests cases model]
    variable scratch [file join [pwd] build test_model_bench]
}
file delete -force $::benchtest::scratch
file mkdir $::benchtest::scratch

# Sweep rows of i = gm (v - vos) + a3 v^3 + a5 v^5 from -0.5 V to 0.5 V in 5 mV
proc ::benchtest::curve {gm vos a3 a5} {
    set rows {}
    for {set k -100} {$k <= 100} {incr k} {
        set v [expr {$k * 0.005}]
        lappend rows [list $v [expr {$gm * ($v - $vos) + $a3 * $v ** 3 + $a5 * $v ** 5}]]
    }
    return $rows
}

test model_fit_known_curve {
    set unit [::modelfit::unit_curve [::benchtest::curve 80e-6 0.002 -2e-5 -1e-4] 0.4]
    expr {[near [dict get $unit gm] 80e-6 0.02e-6] && [near [dict get $unit vos] 0.002 1e-6]
        && [near [dict get $unit a3] -2e-5 0.1e-5] && [near [dict get $unit a5] -1e-4 0.1e-4]
        && [dict get $unit misfit] < 1e-3}
}
test model_fit_offset_sign {
    set unit [::modelfit::unit_curve [::benchtest::curve 80e-6 -0.003 0 0] 0.4]
    near [dict get $unit vos] -0.003 1e-6
}
test model_fit_expanding_curve {
    set unit [::modelfit::unit_curve [::benchtest::curve 50e-6 0 3e-5 0] 0.4]
    expr {[near [dict get $unit gm] 50e-6 0.02e-6] && [near [dict get $unit a3] 3e-5 0.1e-5]}
}
test_error model_fit_uneven_sweep_refused {*expected*} {
    set rows [::benchtest::curve 80e-6 0 0 0]
    lset rows 7 0 -0.4
    ::modelfit::unit_curve $rows 0.4
}
test_error model_fit_even_count_refused {*odd count*} {
    ::modelfit::unit_curve [lrange [::benchtest::curve 80e-6 0 0 0] 1 end] 0.4
}
test_error model_fit_falling_slope_refused {*not positive*} {
    ::modelfit::unit_curve [::benchtest::curve -80e-6 0 0 0] 0.4
}

test model_gout_known {
    set rows {}
    for {set k -40} {$k <= 40} {incr k} {
        set v [expr {$k * 0.005}]
        lappend rows [list $v [expr {-0.7e-6 * $v - 4e-6 * $v ** 3 + 1e-9}]]
    }
    set fit [::modelfit::unit_gout $rows]
    expr {[near [dict get $fit gout] 0.7e-6 1e-10] && [near [dict get $fit gout_a3] 4e-6 1e-8]}
}
test_error model_gout_negative_refused {*negative*} {
    ::modelfit::unit_gout {{-0.01 -1e-8} {-0.005 -0.5e-8} {0 0} {0.005 0.5e-8} {0.01 1e-8}}
}

test model_fc_error_both_orders {
    expr {[near [::modelfit::fc_error_pct 1.02 1.0] 2.0 1e-9]
        && [near [::modelfit::fc_error_pct 1.0 1.02] -1.960784 1e-5]}
}
test_error model_fc_error_zero_refused {*positive*} {
    ::modelfit::fc_error_pct 1.0 0
}

# Decks on stand-in cells with known values
set ::benchtest::header [file join $::benchtest::cases fake_header.spice]
set ::benchtest::cells [file join $::benchtest::cases fake_cells.spice]

test model_deck_unit_known {
    set folder [file join $::benchtest::scratch unit]
    file mkdir $folder
    ::modeldecks::run $folder unit [::modeldecks::unit $::benchtest::header $::benchtest::cells {} 0 0.5 0.005 0.05]
    set curve [::modelfit::unit_curve [dict get [::meas::read_table [file join $folder unit_curve.dat]] rows] 0.4]
    set gout [dict get [::modelfit::unit_gout [dict get [::meas::read_table [file join $folder unit_gout.dat]] rows]] gout]
    expr {[near [dict get $curve gm] 100e-6 0.05e-6] && [near [dict get $curve vos] 0.001 1e-6]
        && [near [dict get $curve a3] -20e-6 0.2e-6] && [near $gout 0.5e-6 1e-9]}
}

# A run folder with both stand-in biquads opened at their x nodes; the opened netlist's path
proc ::benchtest::opened {folder} {
    variable cells
    variable cases
    file mkdir $folder
    set opened [file join $folder opened.spice]
    set handle [open $opened w]
    puts $handle [::modeldecks::open_nodes [::meas::slurp $cells] biquad_a biquad_a_nodes]
    puts $handle [::modeldecks::open_nodes [::meas::slurp [file join $cases fake_biquad_b.spice]] biquad_b biquad_b_nodes]
    close $handle
    return $opened
}

test model_deck_nodes_known {
    set folder [file join $::benchtest::scratch nodes]
    set opened [::benchtest::opened $folder]
    set log [::modeldecks::run $folder nodes [::modeldecks::nodes $::benchtest::header $::benchtest::cells [list [file join [pwd] benches trim_code.spice]] $opened 0 1e6 1]]
    set names {vcm_v c_xa g_xa c_ya g_ya c_xb g_xb c_yb g_yb buf_gain_db buf_bw_hz}
    set values [::modeldecks::printed $log $names nodes]
    set ok [near [dict get $values vcm_v] 0.6 1e-6]
    foreach {node c g} {xa 2e-12 1e-6 ya 3e-12 2e-6 xb 4e-12 4e-6 yb 5e-12 5e-6} {
        set ok [expr {$ok && [near [dict get $values c_$node] $c [expr {1e-3 * $c}]]
            && [near [dict get $values g_$node] $g [expr {1e-2 * $g}]]}]
    }
    expr {$ok && [near [dict get $values buf_gain_db] [expr {20 * log10(0.8)}] 0.01]
        && [near [dict get $values buf_bw_hz] [expr {1.0 / (2 * acos(-1) * 2e3 * 1e-12)}] 1e6]}
}

test model_deck_nodes_spots_known {
    set folder [file join $::benchtest::scratch nodes_spots]
    set opened [::benchtest::opened $folder]
    set log [::modeldecks::run $folder nodes [::modeldecks::nodes $::benchtest::header $::benchtest::cells [list [file join [pwd] benches trim_code.spice]] $opened 1 4e6 0 "" {2e6 8e6}]]
    set values [::modeldecks::printed $log {g_xa_2mhz g_xb_2mhz g_xa_8mhz g_xb_8mhz} nodes]
    expr {[near [dict get $values g_xa_2mhz] 1e-6 1e-8] && [near [dict get $values g_xa_8mhz] 1e-6 1e-8]
        && [near [dict get $values g_xb_2mhz] 4e-6 4e-8] && [near [dict get $values g_xb_8mhz] 4e-6 4e-8]}
}

test_error model_open_nodes_needs_x {*has no node xp*} {
    ::modeldecks::open_nodes ".subckt biquad_a inp inn yp yn\nc1 yp 0 1p\n.ends\n" biquad_a opened
}
test_error model_open_nodes_needs_cell {*no subcircuit biquad_a*} {
    ::modeldecks::open_nodes ".subckt other a b\n.ends\n" biquad_a opened
}
test_error model_printed_missing_refused {*printed no c_xa*} {
    ::modeldecks::printed "vcm_v = 0.6\n" {vcm_v c_xa} nodes
}
test_error model_printed_garbled_refused {*not a number*} {
    ::modeldecks::printed "c_xa = 1.2e-12x\n" {c_xa} nodes
}

# The model's own cutoff window (model/window.tcl)
source [file join model window.tcl]

test model_window_reads_ratio {
    set output "model tt fc_mhz=1: fc_error_pct=0.88, fc_ratio_model=0.97722, fc_ratio_transistor=0.96867\nrow model_cutoff, met\n"
    near [::window::model_ratio $output] 0.97722 1e-9
}
test_error model_window_no_ratio_refused {*no fc_ratio_model*} {
    ::window::model_ratio "model tt fc_mhz=1: the command of bench model exited with 1\n"
}
test_error model_window_two_runs_refused {*found 2*} {
    ::window::model_ratio "model tt fc_mhz=1: fc_ratio_model=1\nmodel tt fc_mhz=4: fc_ratio_model=1\n"
}
test_error model_window_garbled_ratio_refused {*not a number*} {
    ::window::model_ratio "model tt fc_mhz=1: fc_ratio_model=0.9x7\n"
}
test model_window_limits {
    expr {[::window::limits [file join $::benchtest::cases cutoff.limits.toml]] eq {0.7 1.35}}
}
test_error model_window_limits_need_max {*no min and max*} {
    ::window::limits [file join $::benchtest::cases cutoff_no_max.limits.toml]
}
test model_window_judges_both_sides {
    expr {[lindex [::window::judge 0.69 0.7 1.35] 0] == 0 && [lindex [::window::judge 1.36 0.7 1.35] 0] == 0
        && [lindex [::window::judge 1.0 0.7 1.35] 0] == 1
        && [string match "*outside the specification's window*" [lindex [::window::judge 1.5 0.7 1.35] 1]]}
}

# A deck whose operating point needed the transient fallback fails unless allowed
test_error model_deck_fallback_refused {*transient op*} {
    set folder [file join $::benchtest::scratch fallback]
    file mkdir $folder
    ::modeldecks::run $folder echo "* fallback stand-in\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Note: Transient op started\n.endc\n.end\n"
}
test model_deck_fallback_allowed {
    set folder [file join $::benchtest::scratch fallback_allowed]
    file mkdir $folder
    set log [::modeldecks::run $folder echo "* fallback stand-in\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Note: Transient op started\n.endc\n.end\n" allowed]
    string match "*Transient op started*" $log
}
