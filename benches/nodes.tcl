#!/usr/bin/env tclsh
# Command bench: every filter node's capacitance at trim codes 0, default and 127 in
# both ranges, and the parasitic part that no code scales

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas model_decks.tcl]
source [file join $root cells capbank.tcl]

::meas::require_env nodes {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set folder $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set levels [::meas::filter_levels $root]
set default 59

proc figure {name value} { puts [format "%s = %.6g" $name $value] }

# MIM that no trim switches, per node kind: the fixed part and the 1 MHz fixed part (pF)
proc fixed_mim {bank kind} {
    set sizes [::capbank::node_sizes [dict get $::capbank::banks $bank $kind]]
    set result {}
    foreach part {fixed switched} {
        lassign [dict get $sizes $part] units side
        set c [expr {$units * [::capbank::cap $::capbank::unit]}]
        if {$side ne ""} { set c [expr {$c + [::capbank::cap $side]}] }
        lappend result [expr {$c / 1000.0}]
    }
    return $result
}

if {[catch {
    set opened [file join $folder nodes_opened.spice]
    set handle [open $opened w]
    puts $handle [::modeldecks::open_nodes [::meas::slurp $netlist] biquad_a biquad_a_nodes]
    puts $handle [::modeldecks::open_nodes [::meas::slurp [file join $root spice biquad_b.spice]] biquad_b biquad_b_nodes]
    close $handle

    set c [dict create]
    foreach band {1 0} frequency {4e6 1e6} tag {4 1} {
        foreach code [list 0 $default 127] {
            set log [::modeldecks::run $folder nodes_${tag}mhz_$code \
                [::modeldecks::nodes $header $netlist $levels $opened $band $frequency 0 $code]]
            set values [::modeldecks::printed $log {c_xa c_ya c_xb c_yb} nodes_${tag}mhz_$code]
            foreach node {xa ya xb yb} {
                dict set c $node $tag $code [expr {[dict get $values c_$node] * 1e12}]
                figure c_${node}_${tag}mhz_code${code}_pf [dict get $c $node $tag $code]
            }
        }
    }

    # parasitic: the node at code 0 less its fixed MIM, as a share of the default total
    foreach node {xa ya xb yb} bank {capbank_a capbank_a capbank_b capbank_b} {
        lassign [fixed_mim $bank [string index $node 0]] m4 m1
        set p4 [expr {[dict get $c $node 4 0] - $m4}]
        set p1 [expr {[dict get $c $node 1 0] - $m4 - $m1}]
        figure ${node}_parasitic_4mhz_pf $p4
        figure ${node}_parasitic_1mhz_pf $p1
        figure ${node}_share_4mhz_pct [expr {100.0 * $p4 / [dict get $c $node 4 $default]}]
        figure ${node}_share_1mhz_pct [expr {100.0 * $p1 / [dict get $c $node 1 $default]}]
        foreach tag {4 1} {
            foreach code {0 127} {
                figure ${node}_${tag}mhz_code${code}_ratio \
                    [expr {[dict get $c $node $tag $code] / [dict get $c $node $tag $default]}]
            }
        }
    }
} message]} {
    puts stderr "nodes: $message"
    exit 1
}
