#!/usr/bin/env tclsh
# Command bench: the model's parameters from the blocks at this corner, then its cutoff against the transistors'

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas model_decks.tcl]
source [file join $root meas model_fit.tcl]
source [file join $root meas thd.tcl]
source [file join $root model icarus.tcl]

::meas::require_env model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_FC_MHZ}
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner $::env(SIGNOFF_CORNER)
set fc_mhz [::meas::number $::env(SIGNOFF_FC_MHZ) SIGNOFF_FC_MHZ]
if {$fc_mhz != 1 && $fc_mhz != 4} {
    puts stderr "model: fc_mhz is $fc_mhz, expected 1 or 4"
    exit 1
}
set range [expr {$fc_mhz > 2 ? 1 : 0}]
set levels [::meas::filter_levels $root]

# unit sweep range, and the part of it that the odd polynomial covers
set vsweep 0.5
set vstep 0.005
set vfit 0.4
set vout 0.2

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# a bench deck of the project under this corner's header, its own includes and title dropped
proc bench_deck {name title} {
    global root header netlist levels
    set body [regsub -all -line {^\.include\s+.*$} [::meas::slurp [file join $root benches $name.sp]] ""]
    set body [regsub {^[^\n]*\n} $body ""]
    return "[::modeldecks::preamble $title $header $netlist $levels]$body"
}

if {[catch {
    # unit: Gm, offset and curve, output conductance. The model gives every unit one
    # phase, so it takes biquad B's unit, whose higher Q is the more sensitive to it
    set log [::modeldecks::run $folder unit [::modeldecks::unit $header $netlist $levels $range $vsweep $vstep $vout gm_unit_b]]
    set phase [::modeldecks::printed $log {unit_phase_1mhz_deg unit_phase_4mhz_deg} unit]
    set curve [::meas::read_table [file join $folder unit_curve.dat]]
    set output [::meas::read_table [file join $folder unit_gout.dat]]
    set unit [::modelfit::unit_curve [dict get $curve rows] $vfit]
    set output_fit [::modelfit::unit_gout [dict get $output rows]]
    set gout [dict get $output_fit gout]

    # node capacitances in both ranges, with the filter's own wiring and loads
    set opened [file join $folder nodes_opened.spice]
    set handle [open $opened w]
    puts $handle [::modeldecks::open_nodes [::meas::slurp $netlist] biquad_a biquad_a_nodes]
    puts $handle [::modeldecks::open_nodes [::meas::slurp [file join $root spice biquad_b.spice]] biquad_b biquad_b_nodes]
    close $handle
    # in the 4 MHz range the x nodes' conductances at 2 and 8 MHz too, the span of the trim
    set nodes {}
    set spot_names {g_xa_2mhz g_xb_2mhz g_xa_8mhz g_xb_8mhz}
    foreach band {0 1} frequency {1e6 4e6} tag {1mhz 4mhz} spots {{} {2e6 8e6}} {
        set buffer [expr {$band == $range}]
        set log [::modeldecks::run $folder nodes_$tag \
            [::modeldecks::nodes $header $netlist $levels $opened $band $frequency $buffer "" $spots]]
        set names {vcm_v out_cm_v c_xa g_xa c_ya g_ya c_xb g_xb c_yb g_yb}
        if {$buffer} { lappend names buf_gain_db buf_bw_hz }
        if {$band} { lappend names {*}$spot_names }
        dict set nodes $band [::modeldecks::printed $log $names nodes_$tag]
    }
    set here [dict get $nodes $range]

    # disabled filter: only leakage holds its nodes, so a transient fallback is taken as it comes
    set log [::modeldecks::run $folder disabled [::modeldecks::disabled $header $netlist $levels] allowed]
    set off [::modeldecks::printed $log {off_p_v off_n_v off_vcm_v} disabled]

    # parameters of this run; every unit gets the unit's own offset, as no mismatch is drawn here
    set params [file join $folder lazgmc.params]
    set handle [open $params w]
    puts $handle "# lazgmc model parameters at $corner, written by benches/model.tcl from the block simulations in this folder"
    puts $handle "gm [dict get $unit gm]"
    puts $handle "gout $gout"
    puts $handle "gout_a3 [dict get $output_fit gout_a3]"
    puts $handle "curve_a3 [dict get $unit a3]"
    puts $handle "curve_a5 [dict get $unit a5]"
    puts $handle "curve_a7 [dict get $unit a7]"
    puts $handle "curve_vmax $vfit"
    foreach name {a_g1 a_g2 a_g3 a_gq b_g1 b_g2 b_g3 b_gq} { puts $handle "vos_$name [dict get $unit vos]" }
    # the unit's phase at each range's nominal cutoff as a lead time (a lag is negative)
    foreach tag {1mhz 4mhz} frequency {1e6 4e6} {
        set radians [expr {[dict get $phase unit_phase_${tag}_deg] * acos(-1) / 180.0}]
        puts $handle "unit_tau_$tag [expr {$radians / (2 * acos(-1) * $frequency)}]"
    }
    foreach band {0 1} tag {1mhz 4mhz} {
        foreach node {xa ya xb yb} { puts $handle "c_${node}_$tag [dict get $nodes $band c_$node]" }
        # loss beyond the units' DC output conductance, and on y beyond gq's Gm too
        foreach node {xa ya xb yb} {
            set extra [expr {[dict get $nodes $band g_$node] - 2 * $gout}]
            if {[string index $node 0] eq "y"} { set extra [expr {$extra - [dict get $unit gm]}] }
            puts $handle "g_${node}_$tag $extra"
        }
    }
    puts $handle "buf_gain [expr {10 ** ([dict get $here buf_gain_db] / 20.0)}]"
    puts $handle "buf_bw_hz [dict get $here buf_bw_hz]"
    puts $handle "buf_vos 0"
    puts $handle "vcm_v [dict get $here vcm_v]"
    puts $handle "out_cm_v [dict get $here out_cm_v]"
    dict for {name value} $off { puts $handle "$name $value" }
    close $handle

    # the model with a swept tone
    set swept [::model::figures [::model::simulate [file join $root model tb_sweep.sv] \
        [file join $folder model_sweep] [dict create PARAM_FILE $params RANGE $range]]]
    set model_fc [dict get $swept fc_ratio]

    # the transistors' AC, as the ac bench runs it
    set log [::modeldecks::run $folder transistor_ac [bench_deck ac {lazgmc model: transistor AC}]]
    set transistor [::modeldecks::printed $log {fc_ratio gain_db} transistor_ac]
    set transistor_fc [dict get $transistor fc_ratio]

    figure fc_error_pct [::modelfit::fc_error_pct $model_fc $transistor_fc]
    figure fc_ratio_model $model_fc
    figure fc_ratio_transistor $transistor_fc
    figure gain_db_model [dict get $swept gain_db]
    figure gain_db_transistor [dict get $transistor gain_db]
    figure unit_gm_us [expr {[dict get $unit gm] * 1e6}]
    figure unit_gout_us [expr {$gout * 1e6}]
    figure unit_phase_deg [dict get $phase unit_phase_[expr {$range ? "4mhz" : "1mhz"}]_deg]
    figure unit_gout_a3_ua [expr {[dict get $output_fit gout_a3] * 1e6}]
    figure unit_vos_mv [expr {[dict get $unit vos] * 1e3}]
    figure curve_misfit_pct [expr {[dict get $unit misfit] * 100}]
    foreach node {xa ya xb yb} {
        figure c_${node}_pf [expr {[dict get $here c_$node] * 1e12}]
        figure g_${node}_us [expr {[dict get $here g_$node] * 1e6}]
    }
    if {$range} {
        foreach name $spot_names { figure ${name}_us [expr {[dict get $nodes 1 $name] * 1e6}] }
    }
    figure buf_gain_db [dict get $here buf_gain_db]
    figure buf_bw_mhz [expr {[dict get $here buf_bw_hz] / 1e6}]

    # at typical, the model's THD against the transistors' at 200 mVpp out
    if {$corner eq "tt"} {
        set ftone [expr {$fc_mhz * 1e6 / 5}]
        set tone [::model::figures [::model::simulate [file join $root model tb_tone.sv] \
            [file join $folder model_tone] [dict create PARAM_FILE $params RANGE $range \
            AMPLITUDE 0.114 FREQ $ftone SETTLE_US [expr {12.0 / $fc_mhz}] WINDOW_US [expr {1e6 / $ftone}]]]]
        ::modeldecks::run $folder transistor_thd [bench_deck thd {lazgmc model: transistor THD}]
        figure thd_dbc_model [dict get $tone thd_dbc]
        figure thd_dbc_transistor [::thd::measure [file join $folder fourier.txt]]
        figure out_vpp_model [dict get $tone out_vpp]
    }
} message]} {
    puts stderr "model: $message"
    exit 1
}
