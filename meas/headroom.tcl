# Saturation margin of every transistor from an operating point of the whole filter

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::headroom {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
}

# Subcircuit bodies from SPICE text: name -> list of {instance model} of its X lines.
# Continuation lines are joined first; parameters are dropped.
proc ::headroom::subcircuits {text} {
    set text [regsub -all {\n\+} $text " "]
    set result {}
    set current ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} { continue }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set current [lindex $fields 1]
            dict set result $current {}
            continue
        }
        if {$first eq ".ends"} { set current ""; continue }
        if {$current eq "" || ![string match x* $first]} { continue }
        set nodes_and_model {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} { break }
            lappend nodes_and_model $field
        }
        if {[llength $nodes_and_model] < 2} {
            error "subcircuit $current: instance $first names no model"
        }
        dict lappend result $current [list $first [lindex $nodes_and_model end]]
    }
    return $result
}

# Every MOS under instance path of subcircuit name, as {path kind leaf}, where path
# is the ngspice device name of the model card inside the kit's wrapper
proc ::headroom::devices {subcircuits name path} {
    variable models
    if {![dict exists $subcircuits $name]} { error "no subcircuit $name in the netlist" }
    set found {}
    foreach entry [dict get $subcircuits $name] {
        lassign $entry instance model
        if {[dict exists $models $model]} {
            set kind [dict get $models $model]
            lappend found [list "n.$path.$instance.n$model" $kind $instance]
        } elseif {[dict exists $subcircuits $model]} {
            lappend found {*}[devices $subcircuits $model "$path.$instance"]
        }
    }
    return $found
}

# "path vds vdss" lines as the deck prints them; margin = |vds| - |vdss| in mV.
# Returns the rows sorted by margin, least first.
proc ::headroom::margins {text expected} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 3} { error "line $number: expected path, vds and vdss: '$line'" }
        lassign $fields path vds vdss
        set vds [::meas::number $vds "line $number"]
        set vdss [::meas::number $vdss "line $number"]
        lappend rows [list $path $vds $vdss [expr {1000.0 * (abs($vds) - abs($vdss))}]]
    }
    if {[llength $rows] != $expected} {
        error "[llength $rows] devices read, $expected expected"
    }
    return [lsort -real -index 3 $rows]
}

# The least margin (mV) among the rows whose device path matches PATTERN
proc ::headroom::least {rows pattern} {
    set group {}
    foreach row $rows {
        if {[regexp $pattern [lindex $row 0]]} { lappend group [lindex $row 3] }
    }
    if {[llength $group] == 0} { error "no device matches $pattern" }
    return [tcl::mathfunc::min {*}$group]
}

# Leaf instance names of the switches, keepers and gates in the sizing rows, which
# are meant to sit out of saturation
proc ::headroom::fixed_leaves {rows_path} {
    source [file join [file dirname [file normalize [info script]]] .. gmid size.tcl]
    set leaves {}
    foreach row [::size::read_rows $rows_path] {
        if {[dict exists $row fixed]} {
            lappend leaves "x[string tolower [dict get $row instance]]"
        }
    }
    return [lsort -unique $leaves]
}

proc ::headroom::is_fixed {leaf fixed} {
    foreach name $fixed {
        if {$leaf eq $name || [string match "*_$name" $leaf]} { return 1 }
    }
    return 0
}
