# The model's unit parameters from the unit's DC sweeps

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::modelfit {}

# Rows {v i} of a sweep that must run from -vmax to +vmax in equal steps through 0
proc ::modelfit::symmetric {rows label} {
    set count [llength $rows]
    if {$count < 5 || $count % 2 == 0} {
        error "$label: $count points, expected an odd count of at least 5 about zero"
    }
    set middle [expr {$count / 2}]
    set step [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {$step <= 0} { error "$label: the sweep does not rise" }
    for {set k 0} {$k < $count} {incr k} {
        set v [lindex $rows $k 0]
        set expected [expr {($k - $middle) * $step}]
        if {abs($v - $expected) > 1e-3 * $step} {
            error "$label: point $k is at $v V, expected $expected V"
        }
    }
    return [list $middle $step]
}

# Differential output current against differential input, outputs held at vcm.
# Returns gm (slope at zero of the odd part), vos (input that gives no current,
# as in i = gm (v - vos)), and the odd terms a3, a5, a7 fitted over |v| <= vfit
# on what gm leaves.
proc ::modelfit::unit_curve {rows vfit} {
    lassign [symmetric $rows "unit curve"] middle step
    set odd {}
    for {set k 1} {$k <= $middle} {incr k} {
        set v [expr {$k * $step}]
        set i_up [lindex $rows [expr {$middle + $k}] 1]
        set i_down [lindex $rows [expr {$middle - $k}] 1]
        lappend odd [list $v [expr {($i_up - $i_down) / 2.0}]]
    }
    set gm [expr {[lindex $odd 0 1] / [lindex $odd 0 0]}]
    if {$gm <= 0} { error "unit curve: slope at zero is $gm S, not positive" }
    set vos [expr {-[lindex $rows $middle 1] / $gm}]

    # least squares on the relative gain error, r / v = a3 v^2 + a5 v^4 + a7 v^6, so that
    # the small swings where the filter works weigh as much as the edge of the sweep
    set powers {2 4 6}
    foreach row $powers { foreach column $powers { set normal($row,$column) 0.0 } ; set right($row) 0.0 }
    set used 0
    foreach point $odd {
        lassign $point v i
        if {$v > $vfit * (1 + 1e-9)} { break }
        set r [expr {($i - $gm * $v) / $v}]
        foreach row $powers {
            foreach column $powers {
                set normal($row,$column) [expr {$normal($row,$column) + $v ** ($row + $column)}]
            }
            set right($row) [expr {$right($row) + $r * $v ** $row}]
        }
        incr used
    }
    if {$used < 4} { error "unit curve: $used points within $vfit V, too few to fit" }
    lassign [solve3 [array get normal] [array get right] $powers] a3 a5 a7

    # worst misfit over the fitted range, against the current at its edge
    set worst 0.0
    set edge 0.0
    foreach point $odd {
        lassign $point v i
        if {$v > $vfit * (1 + 1e-9)} { break }
        set misfit [expr {abs($i - ($gm * $v + $a3 * $v ** 3 + $a5 * $v ** 5 + $a7 * $v ** 7))}]
        if {$misfit > $worst} { set worst $misfit }
        set edge [expr {abs($i)}]
    }
    return [dict create gm $gm vos $vos a3 $a3 a5 $a5 a7 $a7 misfit [expr {$worst / $edge}]]
}

# Three equations by Cramer's rule, matrix and right side as array lists keyed by the powers
proc ::modelfit::solve3 {matrix right powers} {
    array set m $matrix
    array set b $right
    lassign $powers p q r
    set det [det3 $m($p,$p) $m($p,$q) $m($p,$r) $m($q,$p) $m($q,$q) $m($q,$r) $m($r,$p) $m($r,$q) $m($r,$r)]
    if {$det == 0} { error "unit curve: the fit is singular" }
    set x [expr {[det3 $b($p) $m($p,$q) $m($p,$r) $b($q) $m($q,$q) $m($q,$r) $b($r) $m($r,$q) $m($r,$r)] / $det}]
    set y [expr {[det3 $m($p,$p) $b($p) $m($p,$r) $m($q,$p) $b($q) $m($q,$r) $m($r,$p) $b($r) $m($r,$r)] / $det}]
    set z [expr {[det3 $m($p,$p) $m($p,$q) $b($p) $m($q,$p) $m($q,$q) $b($q) $m($r,$p) $m($r,$q) $b($r)] / $det}]
    return [list $x $y $z]
}

proc ::modelfit::det3 {a b c d e f g h i} {
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# Differential output current against differential output voltage, input at zero.
# The output conductance is minus the slope at zero; gout_a3 is the odd cubic term of
# what the output draws, i = -(gout v + gout_a3 v^3), fitted on the relative error.
proc ::modelfit::unit_gout {rows} {
    lassign [symmetric $rows "unit output sweep"] middle step
    set i_up [lindex $rows [expr {$middle + 1}] 1]
    set i_down [lindex $rows [expr {$middle - 1}] 1]
    set gout [expr {-($i_up - $i_down) / (2.0 * $step)}]
    if {$gout < 0} { error "unit output sweep: output conductance $gout S is negative" }
    set moment 0.0
    set weight 0.0
    for {set k 1} {$k <= $middle} {incr k} {
        set v [expr {$k * $step}]
        set odd [expr {([lindex $rows [expr {$middle + $k}] 1] - [lindex $rows [expr {$middle - $k}] 1]) / 2.0}]
        set relative [expr {-($odd + $gout * $v) / $v}]
        set moment [expr {$moment + $relative * $v ** 2}]
        set weight [expr {$weight + $v ** 4}]
    }
    return [dict create gout $gout gout_a3 [expr {$moment / $weight}]]
}

# Model cutoff against the transistors', in percent of the transistors'
proc ::modelfit::fc_error_pct {model transistor} {
    if {$transistor <= 0 || $model <= 0} {
        error "cutoff: model $model and transistors $transistor must both be positive"
    }
    expr {100.0 * ($model - $transistor) / $transistor}
}
