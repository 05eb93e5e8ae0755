# Loop gain and phase margin from Tian's two-run injection

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::tian {
    variable usage "usage: tclsh meas/tian.tcl ?-ugf? ?-least NAME? NAME=FILE ...
  prints NAME = phase margin (deg) for every file, NAME_ugf_hz = unity-gain
  frequency (Hz) of the same crossing with -ugf, and with -least NAME the least
  margin of all files under NAME, naming its file's figure on stderr"
}

# Probe and sign convention
#
# The loop is broken with a voltage source Vinj in series. Its + terminal faces the
# side the loop signal enters (x), its - terminal the side that drives it. A current
# source Iinj is placed from ground into x. Run 1 has Vinj ac 1 and Iinj ac 0, run 2
# has Vinj ac 0 and Iinj ac 1. From each run we take v(x) and i(Vinj) as ngspice
# reports it (flowing from x through the source), and with
#
#   d = 2 (i1 v2 - v1 i2) + v1 + i2
#   T = d / (1 - d)
#
# (Tian, Kinget et al., "Striving for small-signal stability", IEEE Circuits and
# Devices Magazine, 2001). When every feedback path passes through the break this is
# Middlebrook's double injection, 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), so loading on either
# side cancels. T is positive at low frequency for negative feedback.
#
# Iinj and v() must be on the + node of Vinj. The probe may also be turned round, with
# + on the driving side, and gives the same T. Injecting at the - node gives a wrong T.
# A signal path around the break (a capacitance across it, say) makes this and
# Middlebrook's form disagree, so the break must carry all of the loop's signal.
# A differential loop is probed on both sides at once and the deck writes half-circuit
# values, as in tests/cases/meas/tian_differential.sp.

proc ::tian::loop_gain {v1 i1 v2 i2} {
    lassign $v1 v1r v1i
    lassign $i1 i1r i1i
    lassign $v2 v2r v2i
    lassign $i2 i2r i2i

    # cross term i1 v2 - v1 i2
    set cr [expr {($i1r*$v2r - $i1i*$v2i) - ($v1r*$i2r - $v1i*$i2i)}]
    set ci [expr {($i1r*$v2i + $i1i*$v2r) - ($v1r*$i2i + $v1i*$i2r)}]
    set dr [expr {2.0*$cr + $v1r + $i2r}]
    set di [expr {2.0*$ci + $v1i + $i2i}]

    set er [expr {1.0 - $dr}]
    set ei [expr {-$di}]
    set denominator [expr {$er*$er + $ei*$ei}]
    if {$denominator == 0.0} { error "loop gain is infinite" }
    return [list [expr {($dr*$er + $di*$ei)/$denominator}] \
                 [expr {($di*$er - $dr*$ei)/$denominator}]]
}

# Reads the probe file: frequency, then v(x) and i(Vinj) of run 1 and of run 2 as
# real and imaginary pairs. Both wrdata layouts are accepted, 9 columns with
# wr_singlescale or 12 with the frequency repeated before every vector.
# Returns a flat list of frequency and T (real, imaginary) triples.
proc ::tian::read_probe {path} {
    set rows [dict get [::meas::read_table $path] rows]
    set width [llength [lindex $rows 0]]
    switch -- $width {
        9 { set picks {0 1 2 3 4 5 6 7 8} }
        12 { set picks {0 1 2 4 5 7 8 10 11} }
        default {
            error "$path: $width columns, expected 9 (wr_singlescale) or 12:\
                   frequency, then v(x) and i(Vinj) of both runs, real and imaginary"
        }
    }

    set frequencies {}
    set result {}
    set number 0
    foreach row $rows {
        incr number
        if {$width == 12} {
            foreach column {3 6 9} {
                set scale [lindex $row $column]
                if {abs($scale - [lindex $row 0]) > 1e-6 * abs([lindex $row 0])} {
                    error "$path row $number: frequency columns disagree"
                }
            }
        }
        lassign [lmap column $picks {lindex $row $column}] \
            frequency v1r v1i i1r i1i v2r v2i i2r i2i
        lappend frequencies $frequency
        if {[catch {loop_gain [list $v1r $v1i] [list $i1r $i1i] \
                              [list $v2r $v2i] [list $i2r $i2i]} gain]} {
            error "$path row $number: $gain"
        }
        lappend result $frequency {*}$gain
    }
    ::meas::check_sweep $path $frequencies
    if {[llength $frequencies] < 2} { error "$path: fewer than two frequencies" }
    return $result
}

proc ::tian::wrap {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} { set degrees [expr {$degrees - 360.0}] }
    if {$degrees <= -180.0} { set degrees [expr {$degrees + 360.0}] }
    return $degrees
}

# Phase margin over a flat list of frequency, real, imaginary triples.
# Returns {margin_deg ugf_hz}, taking the worst margin when |T| crosses 1 more than once.
# Margin at a crossing. A sharp feature in T can carry the unwrapped phase a turn
# above where the loop really is, so a phase above +180 deg is read one turn down.
proc ::tian::crossing_margin {phase} {
    while {$phase > 180.0} { set phase [expr {$phase - 360.0}] }
    return [expr {180.0 + $phase}]
}

proc ::tian::margin {gains {label "loop gain"}} {
    set pi [expr {acos(-1.0)}]
    set points {}
    set phase {}
    foreach {frequency real imaginary} $gains {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} { error "$label: |T| is zero at $frequency Hz" }
        set angle [expr {atan2($imaginary, $real) * 180.0 / $pi}]

        # unwrap from the first point
        if {$phase eq ""} {
            set phase [wrap $angle]

            # A loop that is positive feedback at low frequency starts from -180 deg,
            # so every crossing reads a margin of zero or less instead of a healthy one.
            if {$phase > 90.0} { set phase [expr {$phase - 360.0}] }
        } else {
            set phase [expr {$phase + [wrap [expr {$angle - $previous}]]}]
        }
        set previous $angle
        lappend points [expr {log($frequency)}] [expr {log($magnitude)}] $phase
    }

    # unity crossings, interpolated in log frequency
    set worst {}
    set first [lindex $points 1]
    if {$first == 0.0} {
        set worst [list [crossing_margin [lindex $points 2]] [expr {exp([lindex $points 0])}]]
    }
    foreach {x0 g0 p0} [lrange $points 0 end-3] {x1 g1 p1} [lrange $points 3 end] {
        if {!(($g0 > 0.0 && $g1 <= 0.0) || ($g0 < 0.0 && $g1 >= 0.0))} { continue }
        set t [expr {$g0 / ($g0 - $g1)}]
        set margin [crossing_margin [expr {$p0 + $t * ($p1 - $p0)}]]
        set ugf [expr {exp($x0 + $t * ($x1 - $x0))}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $ugf]
        }
    }

    if {$worst eq ""} {
        set low [expr {exp([lindex $points 1])}]
        set high [expr {exp([lindex $points end-1])}]
        error [format "%s: |T| never crosses 1 from %.4g Hz (|T| = %.4g) to %.4g Hz (|T| = %.4g)" \
            $label [expr {exp([lindex $points 0])}] $low \
            [expr {exp([lindex $points end-2])}] $high]
    }
    return $worst
}

proc ::tian::measure {path} {
    return [margin [read_probe $path] $path]
}

proc ::tian::cli {arguments} {
    variable usage
    set ugf 0
    set least ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -ugf { set ugf 1 }
            -least {
                set arguments [lassign $arguments least]
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $least]} { error "-least needs a figure name\n$usage" }
            }
            default { error "unknown option $option\n$usage" }
        }
    }
    set lines {}
    set worst {}
    foreach {name path} [::meas::figure_pairs $arguments $usage] {
        if {$name eq $least} { error "$name is both the -least figure and a file's figure" }
        lassign [measure $path] margin frequency
        lappend lines [::meas::figure $name $margin]
        if {$ugf} { lappend lines [::meas::figure ${name}_ugf_hz $frequency] }
        if {$worst eq "" || $margin < [lindex $worst 1]} { set worst [list $name $margin] }
    }
    if {$least ne ""} {
        lappend lines [::meas::figure $least [lindex $worst 1]]
        puts stderr "tian: $least is the margin of [lindex $worst 0]"
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::meas::main [info script] { ::tian::cli $::argv }
}
