# Shared file reading and command-line handling for the meas/ scripts

namespace eval ::meas {}

# Relative names are taken from the bench's run folder when the sign-off sets one
proc ::meas::resolve {path} {
    if {[file pathtype $path] ne "relative"} { return $path }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

proc ::meas::slurp {path} {
    set full [resolve $path]
    if {![file exists $full]} { error "$path: no such file ($full)" }
    if {![file readable $full] || [file isdirectory $full]} { error "$path: cannot read $full" }
    set handle [open $full]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "$path: file is empty" }
    return $text
}

# Plain decimal numbers only, so nan, inf, hex and Tcl's other forms are refused
proc ::meas::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    if {[catch {expr {double($text)}} value] || $value != $value
            || abs($value) > 1.7976931348623157e308} {
        error "$where: '$text' is out of range"
    }
    return $value
}

# Numeric table as wrdata writes it, with an optional wr_vecnames header line.
# Returns a dict with keys header and rows.
proc ::meas::read_table {path} {
    set text [slurp $path]
    if {![string match "*\n" $text]} {
        error "$path: last line is not terminated, the file looks truncated"
    }
    set header {}
    set rows {}
    set width -1
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }

        # header line from set wr_vecnames, names only and one per column
        if {$width < 0 && $header eq "" && [llength $rows] == 0
                && ![regexp {^[-+.0-9]} [lindex $fields 0]]} {
            foreach field $fields {
                if {[regexp {^[-+]?[.0-9]} $field]} {
                    error "$path line $number: not a number row and not a header line"
                }
            }
            set header $fields
            set header_line $number
            continue
        }

        if {$width < 0} {
            set width [llength $fields]
            if {$header ne "" && [llength $header] != $width} {
                error "$path line $header_line: header names [llength $header] columns, data has $width"
            }
        } elseif {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] columns, earlier lines have $width"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$path line $number"]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} { error "$path: no data rows" }
    return [dict create header $header rows $rows]
}

# Frequency must be positive and strictly rising, as from one .ac or .noise sweep
proc ::meas::check_sweep {path frequencies} {
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$path: frequency $frequency does not rise from $previous"
        }
        set previous $frequency
    }
}

# name=file arguments, in order
proc ::meas::figure_pairs {arguments usage} {
    set pairs {}
    foreach argument $arguments {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $argument -> name path]} {
            error "bad argument '$argument'\n$usage"
        }
        lappend pairs $name $path
    }
    if {[llength $pairs] == 0} { error $usage }
    return $pairs
}

proc ::meas::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

# Every figure is measured before any is printed, so a failure prints none
proc ::meas::main {script body} {
    if {[catch {uplevel 1 $body} lines]} {
        puts stderr "[file tail $script]: $lines"
        exit 1
    }
    foreach line $lines { puts $line }
    exit 0
}

# A command bench stops with "LABEL: NAME is not set" unless every NAME is set
proc ::meas::require_env {label names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "$label: $name is not set"
            exit 1
        }
    }
}

# The hand-written SPICE above the leaf cells, with the benches' default trim code
proc ::meas::filter_levels {root} {
    set levels {}
    foreach level {gm_unit biquad_b lazgmc} { lappend levels [file join $root spice $level.spice] }
    lappend levels [file join $root benches trim_code.spice]
    return $levels
}
