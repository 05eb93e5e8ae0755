# Tests of the capacitor bank writer, cells/capbank.tcl

source [file join [pwd] cells capbank.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# MIM of a node part as written: whole units and the partial cap (fF)
proc written {pair} {
    lassign $pair units side
    set c [expr {$units * [::capbank::cap 20.0]}]
    if {$side ne ""} { set c [expr {$c + [::capbank::cap $side]}] }
    return $c
}

test capbank_cap_known {
    # 20 um x 20 um: 600 fF of area and 3.2 fF of perimeter
    near [::capbank::cap 20.0] 603.2 1e-9
}
test capbank_side_inverts_cap {
    near [::capbank::side [::capbank::cap 7.5]] 7.5 0.005
}
test_error capbank_side_below_minimum {*below the drawable side*} {
    ::capbank::side 1.0
}
test capbank_units_and_rest_known {
    # 1.5 units: one unit and a cap of the other 301.6 fF
    lassign [::capbank::units_and_rest 904.8] units side
    expr {$units == 1 && [near [::capbank::cap $side] 301.6 0.5]}
}
test capbank_slots_at_most_one_unit {
    # 1.3 pF takes three equal slots, 0.6 pF one
    lassign [::capbank::slots 1300.0] n1 s1
    lassign [::capbank::slots 600.0] n2 s2
    expr {$n1 == 3 && $n2 == 1 && [near [expr {3 * [::capbank::cap $s1]}] 1300.0 1.0]}
}

# A node of 3 pF at 4 MHz and 12 pF at 1 MHz with 1 pF and 0.9 pF of parasitic
set ::capbank_case {t4 3.0 t1 12.0 p4 1.0 p1 0.9}

test capbank_code0_is_070_of_each_range {
    set sizes [::capbank::node_sizes $::capbank_case]
    set m4 [written [dict get $sizes fixed]]
    set m1 [written [dict get $sizes switched]]
    # 4 MHz: 1.0 pF + fixed = 2.1 pF; 1 MHz: 0.9 pF + both fixed = 8.4 pF
    expr {[near [expr {1000.0 + $m4}] 2100.0 2.0] && [near [expr {900.0 + $m4 + $m1}] 8400.0 3.0]}
}
test capbank_trims_span_065 {
    set sizes [::capbank::node_sizes $::capbank_case]
    set sum4 0.0; set sum1 0.0
    foreach bit [dict get $sizes trim4] { lassign $bit n side; set sum4 [expr {$sum4 + $n * [::capbank::cap $side]}] }
    foreach bit [dict get $sizes trim1] { lassign $bit n side; set sum1 [expr {$sum1 + $n * [::capbank::cap $side]}] }
    # 0.65 of 3 pF and of the 9 pF that the 1 MHz range adds
    expr {[near $sum4 1950.0 3.0] && [near $sum1 5850.0 6.0]}
}
test capbank_bits_binary {
    set sizes [::capbank::node_sizes $::capbank_case]
    set ok 1
    set previous ""
    foreach bit [dict get $sizes trim4] {
        lassign $bit n side
        set c [expr {$n * [::capbank::cap $side]}]
        if {$previous ne "" && ![near [expr {$c / $previous}] 2.0 0.01]} { set ok 0 }
        set previous $c
    }
    set ok
}
test_error capbank_parasitic_above_070_refused {*parasitics above 0.70*} {
    ::capbank::node_sizes {t4 1.0 t1 4.0 p4 0.75 p1 0.75}
}

# The committed sheets are the writer's output
foreach bank {capbank_a capbank_b} {
    test "capbank_${bank}_sheet_is_written" {
        set scratch [file join build test_capbank]
        file mkdir $scratch
        set path [file join $scratch $bank.sch]
        ::capbank::write_sheet $bank [dict get $::capbank::banks $bank] $path
        set handle [open $path]; set fresh [read $handle]; close $handle
        set handle [open [file join cells $bank.sch]]; set committed [read $handle]; close $handle
        expr {$fresh eq $committed}
    }
}
