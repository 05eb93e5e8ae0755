# Checks of the leaf cell netlists that make netlists writes to build/netlists

namespace eval ::netlisttest {
    variable folder [file join build netlists]

    # Port order is what the SPICE above the leaves instantiates by position
    variable ports {
        gm        {inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss}
        gm_b      {inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss}
        gm_g1     {inp inn outp outn vcmfb vbn vbnc vbp vbpc vdd vss}
        cmfb      {outp outn vcm vcmfb vbn vdd vss}
        capbank_a {xp xn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vdd vss}
        capbank_b {xp xn yp yn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vdd vss}
        bias      {iref enable vcm vbn vbnc vbp vbpc vbbc vdd vss}
        buffer    {inp inn fbp fbn outp outn vbn vbc enable vdd vss}
    }
    variable wire_loads {gm 4 gm_b 4 gm_g1 4 cmfb 2 capbank_a 0 capbank_b 0 bias 5 buffer 2}
}

# Helpers

# Netlist text, or an error telling how to make it
proc ::netlisttest::text {file} {
    variable folder
    set path [file join $folder $file]
    if {![file exists $path]} { error "$path is missing, run make netlists" }
    set handle [open $path]
    set result [read $handle]
    close $handle
    return $result
}

# Statement lines: continuations joined, comments and blank lines dropped
proc ::netlisttest::statements {file} {
    set result {}
    foreach line [split [text $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# SPICE number with an optional scale suffix
proc ::netlisttest::number {value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?} $value -> mantissa suffix]} {
        error "not a number: $value"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Instances as dicts: name, kind (first letter), model, nets, params
proc ::netlisttest::devices {file} {
    set result {}
    foreach line [statements $file] {
        if {[string index $line 0] eq "."} { continue }
        set positional {}
        set params [dict create]
        foreach token [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend positional $token
            }
        }
        set name [lindex $line 0]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x"} {
            set model [lindex $positional end]
            set nets [lrange $positional 0 end-1]
        } else {
            set model ""
            set nets [lrange $positional 0 1]
        }
        lappend result [dict create name $name kind $kind model $model nets $nets params $params]
    }
    return $result
}

proc ::netlisttest::wire_loads {file} {
    set result {}
    foreach device [devices $file] {
        if {[dict get $device kind] eq "c"} { lappend result [dict get $device name] }
    }
    return $result
}

# Cases

test "netlists: build/netlists exists" {
    if {![file isdirectory $::netlisttest::folder]} {
        error "build/netlists is missing, run make netlists"
    }
    return 1
}

foreach {cell ports} $::netlisttest::ports {
    foreach file [list $cell.spice $cell.lvs.spice] {
        test "netlists: $file is one .subckt $cell with its ports" {
            set statements [::netlisttest::statements $file]
            set heads [lsearch -all -inline -regexp $statements {(?i)^\.subckt\s}]
            set ends [lsearch -all -inline -regexp $statements {(?i)^\.ends\M}]
            expr {[llength $heads] == 1 && [llength $ends] == 1
                  && [lindex $heads 0 1] eq $cell && [lrange [lindex $heads 0] 2 end] eq $ports
                  && [lindex $statements 0] eq [lindex $heads 0]
                  && [lindex $statements end] eq [lindex $ends 0]}
        }

        test "netlists: $file has no include, lib, control, end or stray ends line" {
            set found {}
            foreach line [split [::netlisttest::text $file] \n] {
                set line [string trim $line]
                if {[regexp -nocase {^\.(include|inc|lib|control|endc|end)(\s|$)} $line]
                    || [regexp -nocase {^\*+\s*\.ends} $line]} {
                    lappend found $line
                }
            }
            if {$found ne ""} { error "found: [join $found {, }]" }
            return 1
        }

        test "netlists: $file gives every sg13_lv device w, l and ng" {
            set missing {}
            foreach device [::netlisttest::devices $file] {
                if {![string match sg13_lv_* [dict get $device model]]} { continue }
                foreach key {w l ng} {
                    if {![dict exists $device params $key]} { lappend missing "[dict get $device name] $key" }
                }
            }
            if {$missing ne ""} { error "missing: [join $missing {, }]" }
            return 1
        }

        test "netlists: $file has m=1 on every instance" {
            set multiplied {}
            foreach device [::netlisttest::devices $file] {
                set params [dict get $device params]
                if {[dict exists $params m] && [::netlisttest::number [dict get $params m]] != 1.0} {
                    lappend multiplied [dict get $device name]
                }
            }
            if {$multiplied ne ""} { error "m other than 1: [join $multiplied {, }]" }
            return 1
        }
    }

    test "netlists: $cell.lvs.spice has no ideal capacitor" {
        expr {[::netlisttest::wire_loads $cell.lvs.spice] eq ""}
    }

    test "netlists: $cell.lvs.spice is $cell.spice less its wire loads" {
        set expected [dict get $::netlisttest::wire_loads $cell]
        set simulation [::netlisttest::statements $cell.spice]
        set kept [lsearch -all -inline -not -regexp $simulation {^[Cc]}]
        expr {[llength $simulation] - [llength $kept] == $expected
              && $kept eq [::netlisttest::statements $cell.lvs.spice]}
    }
}

# biquad B's variants: gm with the name, the Rs halves' length and Cc changed, nothing else
foreach {variant rs cc} {gm_b 14.58 9.6 gm_g1 13.74 9.6} {
    test "netlists: $variant is gm with its own Rs and Cc" {
        set gm [::netlisttest::statements gm.spice]
        set other [::netlisttest::statements $variant.spice]
        set changed {}
        foreach a $gm b $other {
            if {$a ne $b} { lappend changed [lindex $b 0] }
        }
        set resistor [lsearch -inline -regexp $other {^XRs_b }]
        set cap [lsearch -inline -regexp $other {^XCc }]
        expr {[llength $gm] == [llength $other] && [lindex $changed 0] eq ".subckt"
            && [string match "*l=${rs}e-6*" $resistor] && [string match "*w=${cc}e-6 l=${cc}e-6*" $cap]
            && [lsearch -not -inline -regexp [lrange $changed 1 end] {^X(Rs_[ab]|Cc)$}] eq ""}
    }
}
test_error "netlists: gm variant writer refuses a netlist without Rs" {*expected 1, 2 and 1*} {
    set target [file join build netlists no_rs_g1.spice]
    exec tclsh cells/gm_variant.tcl gm_g1 [file join tests cases netlists no_rs.spice] $target
}
