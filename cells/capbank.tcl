# Types out the capacitor banks capbank_a.sch/.sym and capbank_b.sch/.sym from each
# node's design values below. The sheets are this script's output and are committed
# beside it; edit the values here and run `tclsh cells/capbank.tcl`, never the sheets.
#
# Each node n (xp, xn, yp, yn) of a bank has
#   a 4 MHz part, always on the node:   fixed MIM Cf<n> (units and one partial cap)
#                                       and trims C4<n>_<k>, plate p4<n>_<k>, switch M4<n>_<k>
#   a 1 MHz part, grounded by the range: fixed MIM Cs<n>/Ct<n> on plate p<n>, switch Ms<n>,
#                                       keeper Mk<n>, and trims C1<n>_<k>, plate p1<n>_<k>,
#                                       switch M1<n>_<k>
# so that the node's whole capacitance, parasitics included, is
#   C(code) = C_node (0.70 + code 0.65/127)
# in either range for the 7-bit code on trim6..trim0. Bit k of the 4 MHz part weighs
# 2^k LSB4 with LSB4 = 0.65/127 of the node's 4 MHz total, and bit k of the 1 MHz part
# 2^k LSB1 with LSB1 = 0.65/127 of what the 1 MHz range adds. At code 0 the fixed MIM
# and the parasitics make 0.70 of each, so the parasitic (gates, drains, the cmfb
# sense, wiring, off switches and the off trims' plates) must stay under 0.70.
#
# The trim pins reach the switches through the bank's own gates, per bit:
#   trim<k> -> inverter -> trb<k> -> inverter -> on4_<k>   (4 MHz part, both ranges)
#   NOR(trb<k>, range) -> on1_<k>                           (1 MHz part: bit and 1 MHz range)

namespace eval ::capbank {
    variable here [file dirname [file normalize [info script]]]
    variable span [expr {0.65 / 127.0}]
    variable bits 7
    # MIM: 1.5 fF/um2 and 0.04 fF/um of perimeter (cap_cmim); unit 20 um x 20 um. The
    # kit's generator draws no side under 2 um and the bank's TopMetal1 strap needs 2.05
    variable carea 1.5
    variable cperim 0.04
    variable unit 20.0
    variable side_min 2.05
    # Trim switch widths by bit (um), one table for every node of both banks: Ron C
    # of bit 6 on the largest node (yb) above 500 MHz in the 4 MHz part and above
    # 130 MHz in the 1 MHz part, the range switch's time constant; halved per bit
    # down to the narrowest device
    variable switch_w {0.15 0.15 0.2 0.4 0.8 1.6 3.2}
}

# Design values per bank, in pF at tt, each node's totals at the default code:
#   t4  the node's 4 MHz total, t1 its 1 MHz total (today's, from the filter's nodes)
#   p4  the parasitic part of t4 with every trim off (gates, drains, cmfb sense, wiring,
#       the floating plates of the 1 MHz part and of the off trims)
#   p1  the same in the 1 MHz range, with the fixed 1 MHz plate grounded
# x and y of one biquad: xp and xn take the x values, yp and yn the y values.
set ::capbank::banks {
    capbank_a {
        x {t4 5.584 t1 22.952 p4 1.364 p1 1.415}
        y {t4 1.934 t1 7.168 p4 1.238 p1 1.255}
    }
    capbank_b {
        x {t4 2.248 t1 9.125 p4 0.868 p1 0.905}
        y {t4 4.579 t1 17.714 p4 1.276 p1 1.311}
    }
}

# Capacitance (fF) of a square cap_cmim of side a (um), and the side for C (fF)
proc ::capbank::cap {a} {
    variable carea; variable cperim
    expr {$carea * $a * $a + 4.0 * $cperim * $a}
}
proc ::capbank::side {c} {
    variable carea; variable cperim; variable side_min
    set b [expr {4.0 * $cperim}]
    set a [expr {(-$b + sqrt($b * $b + 4.0 * $carea * $c)) / (2.0 * $carea)}]
    if {$a < $side_min} { error "a cap of [format %.2f $c] fF is below the drawable side of $side_min um" }
    return [format %.2f $a]
}

# Fixed MIM of C fF as whole units and one partial cap: {units side}, side "" for none
proc ::capbank::units_and_rest {c} {
    variable unit; variable side_min
    set cu [cap $unit]
    set n [expr {int(floor($c / $cu))}]
    set rest [expr {$c - $n * $cu}]
    if {$rest < [cap $side_min]} { return [list $n ""] }
    return [list $n [side $rest]]
}

# Trim bit of C fF: slots of at most one unit, all alike: {count side}
proc ::capbank::slots {c} {
    variable unit
    set n [expr {int(ceil($c / [cap $unit] - 1e-9))}]
    return [list $n [side [expr {$c / $n}]]]
}

# Sizes of one node from its design values: a dict of fixed, switched and trims
proc ::capbank::node_sizes {values} {
    variable span; variable bits
    dict with values {}
    set s [expr {$t1 - $t4}]
    set m4 [expr {(0.70 * $t4 - $p4) * 1000.0}]
    set m1 [expr {(0.70 * $s - ($p1 - $p4)) * 1000.0}]
    if {$m4 <= 0 || $m1 <= 0} { error "parasitics above 0.70 of the node: $values" }
    set lsb4 [expr {$span * $t4 * 1000.0}]
    set lsb1 [expr {$span * $s * 1000.0}]
    set trim4 {}; set trim1 {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend trim4 [slots [expr {(1 << $k) * $lsb4}]]
        lappend trim1 [slots [expr {(1 << $k) * $lsb1}]]
    }
    dict create fixed [units_and_rest $m4] switched [units_and_rest $m1] \
        trim4 $trim4 trim1 $trim1 lsb4 $lsb4 lsb1 $lsb1 m4 $m4 m1 $m1 p4 $p4 p1 $p1 t4 $t4 t1 $t1
}

# Sheet writer: instances with a label on every pin, no wires
namespace eval ::capbank::sheet {
    variable text ""
    variable labels 0
}
proc ::capbank::sheet::reset {} { variable text ""; variable labels 0 }
proc ::capbank::sheet::line {s} { variable text; append text $s \n }
proc ::capbank::sheet::label {x y net} {
    variable labels
    incr labels
    line "C {devices/lab_pin.sym} $x $y 0 0 {name=l$labels lab=$net}"
}
proc ::capbank::sheet::note {x y s {size 0.3}} {
    line "T {$s} $x $y 0 0 $size $size {layer=4}"
}
proc ::capbank::sheet::title {x y s} { line "T {$s} $x $y 0 0 0.4 0.4 {}" }
# cap_cmim at x y: plus pin at y-30, minus at y+30
proc ::capbank::sheet::mim {x y name side top bottom} {
    set w "${side}e-6"
    line "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$w m=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}
# MOS at x y: drain at (x+20, y-30) for NMOS, source there for PMOS
proc ::capbank::sheet::mos {type x y name w l ng d g s b} {
    line "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name w=${w}u l=${l}u ng=$ng m=1 model=sg13_lv_$type spiceprefix=X}"
    set top [expr {$type eq "nmos" ? $d : $s}]
    set low [expr {$type eq "nmos" ? $s : $d}]
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x - 20}] $y $g
    label [expr {$x + 20}] [expr {$y + 30}] $low
    label [expr {$x + 20}] $y $b
}

proc ::capbank::ports {} {
    variable bits
    set trims {}
    for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} { lappend trims trim$k }
    return [list {xp B} {xn B} {yp B} {yn B} {range I} {*}[lmap t $trims {list $t I}] \
        {vbn I} {vdd B} {vss B}]
}

proc ::capbank::write_sheet {bank design path} {
    variable bits; variable switch_w; variable unit
    sheet::reset
    sheet::line "v {xschem version=3.4.7 file_version=1.2}"
    foreach key {G K V S E} { sheet::line "$key {}" }
    sheet::title 10 -20 ports
    sheet::title 300 -100 "$bank: typed out by cells/capbank.tcl from its design values; edit those, not this sheet"
    sheet::title 300 -60 "per node a fixed part and a 1 MHz part grounded by the range, each with a 7-bit binary trim, so the node scales as 0.70 + code 0.65/127"
    set y 40
    foreach port [ports] {
        lassign $port net dir
        set sym [expr {$dir eq "I" ? "devices/ipin.sym" : "devices/iopin.sym"}]
        sheet::line "C {$sym} 40 $y 0 0 {name=p[expr {$y / 40}] lab=$net}"
        incr y 40
    }

    # range inverter and the trim gates
    sheet::title 240 -20 "range inverter and trim gates"
    sheet::note 240 10 "Mi, Mtb, Mt4: minimum inverters; Mt1: NOR of trb and range, so the 1 MHz part's trims switch only in the 1 MHz range"
    sheet::mos pmos 300 110 Mi_p 2 0.13 1 rngb range vdd vdd
    sheet::mos nmos 300 210 Mi_n 1 0.13 1 rngb range vss vss
    for {set k 0} {$k < $bits} {incr k} {
        set x [expr {300 + 0}]
        set y0 [expr {400 + $k * 400}]
        sheet::mos pmos 300 $y0 Mtb_${k}_p 2 0.13 1 trb$k trim$k vdd vdd
        sheet::mos nmos 300 [expr {$y0 + 100}] Mtb_${k}_n 1 0.13 1 trb$k trim$k vss vss
        sheet::mos pmos 450 $y0 Mt4_${k}_p 2 0.13 1 on4_$k trb$k vdd vdd
        sheet::mos nmos 450 [expr {$y0 + 100}] Mt4_${k}_n 1 0.13 1 on4_$k trb$k vss vss
        sheet::mos pmos 600 $y0 Mt1_${k}_pa 2 0.13 1 nor$k trb$k vdd vdd
        sheet::mos pmos 600 [expr {$y0 + 100}] Mt1_${k}_pb 2 0.13 1 on1_$k range nor$k vdd
        sheet::mos nmos 600 [expr {$y0 + 200}] Mt1_${k}_na 1 0.13 1 on1_$k trb$k vss vss
        sheet::mos nmos 750 [expr {$y0 + 200}] Mt1_${k}_nb 1 0.13 1 on1_$k range vss vss
    }

    set column 0
    foreach node {xp xn yp yn} {
        set kind [string index $node 0]
        set sizes [node_sizes [dict get $design $kind]]
        set x0 [expr {1100 + $column * 1600}]
        incr column
        sheet::title [expr {$x0 - 40}] -20 "node $node"
        set t4 [dict get $sizes t4]; set t1 [dict get $sizes t1]
        sheet::note [expr {$x0 - 40}] 10 [format "%.3f pF at 4 MHz, %.2f pF at 1 MHz at the default code; parasitic %.2f and %.2f pF with every trim off" \
            $t4 $t1 [dict get $sizes p4] [dict get $sizes p1]]

        # fixed part of the 4 MHz range
        lassign [dict get $sizes fixed] n rest
        set x $x0
        if {$n > 0} {
            set name [expr {$n > 1 ? "Cf$node\[[expr {$n - 1}]:0\]" : "Cf$node"}]
            sheet::mim $x 150 $name $unit $node vss
            incr x 150
        }
        if {$rest ne ""} {
            sheet::mim $x 150 Ctf$node $rest $node vss
        }
        sheet::note [expr {$x0 - 40}] 220 [format "Cf: %d units and %s um, %.3f pF: with the parasitics, 0.70 of the 4 MHz total at code 0" \
            $n [expr {$rest eq "" ? "no partial" : "one cap of $rest"}] [expr {[dict get $sizes m4] / 1000.0}]]

        # fixed part of the 1 MHz range, on its range-switched plate
        lassign [dict get $sizes switched] n rest
        set x [expr {$x0 + 450}]
        set name [expr {$n > 1 ? "Cs$node\[[expr {$n - 1}]:0\]" : "Cs$node"}]
        sheet::mim $x 150 $name $unit $node p$node
        if {$rest ne ""} { sheet::mim [expr {$x + 150}] 150 Ct$node $rest $node p$node }
        sheet::mos nmos [expr {$x - 20}] 330 Ms$node 10 0.13 4 p$node rngb vss vss
        sheet::mos nmos [expr {$x + 130}] 330 Mk$node 0.15 20 1 p$node vbn vss vss
        sheet::note [expr {$x0 - 40}] 250 [format "Cs, Ct: %d units and %s um, %.3f pF: with the parasitics, 0.70 of what the 1 MHz range adds at code 0" \
            $n [expr {$rest eq "" ? "no partial" : "one cap of $rest"}] [expr {[dict get $sizes m1] / 1000.0}]]
        sheet::note [expr {$x0 - 40}] 280 "Ms, Mk: range switch, Ron Cs pole far above 8 fc; keeper on vbn in weak inversion, under 0.5% of Gm at 4 MHz"

        # trims, 4 MHz part then 1 MHz part
        foreach part {4 1} y {600 900} gate {on4_ on1_} {
            set lsb [dict get $sizes lsb$part]
            sheet::note [expr {$x0 - 40}] [expr {$y - 80}] [format "C%s, M%s: %s part's trim, bit k of 2^k x %.2f fF in slots of at most one unit; its switch grounds the plate when %s" \
                $part $part [expr {$part == 4 ? "4 MHz" : "1 MHz"}] $lsb \
                [expr {$part == 4 ? "the bit is set" : "the bit is set in the 1 MHz range"}]]
            sheet::note [expr {$x0 - 40}] [expr {$y - 55}] "  the off switch's own leakage holds its plate, so the trims add no keeper's conductance to the node"
            for {set k 0} {$k < $bits} {incr k} {
                lassign [lindex [dict get $sizes trim$part] $k] count side
                set x [expr {$x0 + $k * 200}]
                set name [expr {$count > 1 ? "C$part${node}_$k\[[expr {$count - 1}]:0\]" : "C$part${node}_$k"}]
                sheet::mim $x $y $name $side $node p$part${node}_$k
                sheet::mos nmos [expr {$x - 20}] [expr {$y + 120}] M$part${node}_$k \
                    [lindex $switch_w $k] 0.13 1 p$part${node}_$k $gate$k vss vss
            }
        }
    }

    set handle [open $path w]
    puts -nonewline $handle $::capbank::sheet::text
    close $handle
}

proc ::capbank::write_symbol {bank path} {
    set ports [ports]
    set left {}; set right {}
    foreach port $ports {
        lassign $port net dir
        if {$dir eq "I"} { lappend left $net } else { lappend right $net }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set bottom [expr {($rows - 1) * 20 + 20}]
    set text "v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format=\"@name @pinlist @symname\"
template=\"name=x1\"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 $bottom 100 $bottom {}
L 4 -100 -20 -100 $bottom {}
L 4 100 -20 100 $bottom {}
"
    # pins in port order, which is the subcircuit's
    set li 0; set ri 0
    foreach port $ports {
        lassign $port net dir
        if {$dir eq "I"} {
            set y [expr {$li * 20}]; incr li
            append text "B 5 -122.5 [expr {$y - 2.5}] -117.5 [expr {$y + 2.5}] {name=$net dir=in}\n"
            append text "L 4 -120 $y -100 $y {}\nT {$net} -95 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set y [expr {$ri * 20}]; incr ri
            append text "B 5 117.5 [expr {$y - 2.5}] 122.5 [expr {$y + 2.5}] {name=$net dir=inout}\n"
            append text "L 4 100 $y 120 $y {}\nT {$net} 95 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }
    append text "T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}\nT {@name} -100 -45 0 0 0.25 0.25 {}\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Prints one node's sizes, for the design notes
proc ::capbank::report {bank node sizes} {
    puts [format "%s %s: Cf %s, switched %s, LSB4 %.2f fF, LSB1 %.2f fF" $bank $node \
        [dict get $sizes fixed] [dict get $sizes switched] [dict get $sizes lsb4] [dict get $sizes lsb1]]
    puts "    trim4 [dict get $sizes trim4]"
    puts "    trim1 [dict get $sizes trim1]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dict for {bank design} $::capbank::banks {
        ::capbank::write_sheet $bank $design [file join $::capbank::here $bank.sch]
        ::capbank::write_symbol $bank [file join $::capbank::here $bank.sym]
        foreach kind {x y} {
            ::capbank::report $bank $kind [::capbank::node_sizes [dict get $design $kind]]
        }
    }
}
