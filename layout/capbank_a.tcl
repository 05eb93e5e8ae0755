# capbank_a layout: MIM unit array in columns, one node and one bottom-plate net a
# column, a dummy ring, plate buses below the array, node buses above it, and the
# plate switches, keepers and range inverter on the left.
#
# A column holds the units of one node and one plate, so its bottom plates (Metal5)
# are one strip and its top plates (TopMetal1) one strap, and no wire of another
# net runs under a plate: the floating plates of the 4 MHz range see only their own
# strip's capacitance to the substrate.

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set netlist [file join $here .. build netlists capbank_a.lvs.spice]

# Columns between the dummy columns, left to right: the node on the top plates,
# the net on the bottom plates, the number of unit caps from the bottom row up,
# then the node's other caps stacked above them. Each x plate's three columns
# mirror the other side's about the middle.
set columns {
    {xp pxp 10 {}}
    {xn pxn 10 {}}
    {xp vss  6 {Ctfxp}}
    {yp pyp  8 {Ctyp Cfyp}}
    {xp pxp  8 {Ctxp}}
    {xn pxn  8 {Ctxn}}
    {yn pyn  8 {Ctyn Cfyn}}
    {xn vss  6 {Ctfxn}}
    {xp pxp 10 {}}
    {xn pxn 10 {}}
}

# Plate switch and keeper of each switched plate, bottom first
set switches {{pxp Msxp Mkxp} {pxn Msxn Mkxn} {pyp Msyp Mkyp} {pyn Msyn Mkyn}}

# Left Metal5 trunks, plate buses (Metal3, below the array) and node buses
# (TopMetal1, above it) with their right Metal5 trunks
set slots {pxp pxn pyp pyn vss}
set plates {pxp pxn pyp pyn}
set nodes {xp xn yp yn}
# Node buses from the array up: each x bus has one y neighbour, xp's yp and xn's
# yn, and the buses of a pair start at the same column, so the halves' couplings
# match
set busorder {yp xp xn yn}
set pair {xp {xp xn} xn {xp xn} yp {yp yn} yn {yp yn}}

# Floorplan (um)
set rowgap 1.0
set colgap 1.0
set tab 2.5
set xvbn 1.0
set xrngb 3.0
set xswitch 8.0
set xkeeper 18.0
set xinv 8.0
set xrange 10.0
set xleft 31.0
set trunkw 2.0
set leftpitch 3.0
set rightpitch 3.5
set buspitch 3.0
set buswidth 1.0
set nodepitch 5.0
set nodewidth 2.2
set riserw 2.2

proc lower {name key value} {
    upvar $name low
    if {![dict exists $low $key] || $value < [dict get $low $key]} { dict set low $key $value }
}

# A shape drawn below a unit, turned to face side dir of it
proc facing {dir x1 y1 x2 y2 plate} {
    switch $dir {
        s { return [list $x1 $y1 $x2 $y2] }
        n { return [list $x1 [expr {$plate - $y2}] $x2 [expr {$plate - $y1}]] }
        w { return [list $y1 $x1 $y2 $x2] }
        e { return [list [expr {$plate - $y2}] $x1 [expr {$plate - $y1}] $x2] }
    }
}

# Metal3 line from x1 to a left trunk, then up through Metal4 onto it
proc to_trunk {x1 y1 y2 xt} {
    global trunkw
    rect metal3 $x1 $y1 [expr {$xt + $trunkw}] $y2
    rect via3 [expr {$xt + 0.4}] $y1 [expr {$xt + $trunkw - 0.4}] $y2
    rect via4 [expr {$xt + 0.4}] $y1 [expr {$xt + $trunkw - 0.4}] $y2
}

# Via1 and via2 at position at along a ring side, widened outward by Metal1
proc ring_tie {side dir at} {
    lassign $side x1 y1 x2 y2
    switch $dir {
        e {
            rect metal1 $x1 [expr {$at - 0.2}] [expr {$x2 + 0.45}] [expr {$at + 0.2}]
            set cx [expr {$x2 + 0.2}]; set cy $at
        }
        n {
            rect metal1 [expr {$at - 0.3}] $y1 [expr {$at + 0.3}] [expr {$y2 + 0.45}]
            set cx $at; set cy [expr {$y2 + 0.2}]
        }
        s {
            rect metal1 [expr {$at - 0.3}] [expr {$y1 - 0.45}] [expr {$at + 0.3}] $y2
            set cx $at; set cy [expr {$y1 - 0.2}]
        }
    }
    switch $dir {
        e { rect metal2 [expr {$cx - 0.1}] [expr {$cy - 0.15}] [expr {$cx + 0.4}] [expr {$cy + 0.15}] }
        n { rect metal2 [expr {$cx - 0.15}] [expr {$cy - 0.1}] [expr {$cx + 0.15}] [expr {$cy + 0.4}] }
        s { rect metal2 [expr {$cx - 0.15}] [expr {$cy - 0.4}] [expr {$cx + 0.15}] [expr {$cy + 0.1}] }
    }
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect via2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
}

# x of every column entry {net x} of one net
proc column_xs {entries net kind} {
    set xs {}
    foreach entry $entries { if {[lindex $entry 0] eq $net} { lappend xs [lindex $entry 1] } }
    if {[llength $xs] == 0} { error "$kind $net has no column" }
    return $xs
}

proc strip_via2 {r {y1 ""} {y2 ""}} {
    lassign $r a b c d
    if {$y1 eq ""} { set y1 $b; set y2 $d }
    rect via2 $a $y1 $c $y2
}

if {[catch {
    read_netlist $netlist capbank_a

    # Unit size: the most common cap side in the netlist
    set sizes [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "cap_cmim"} continue
        dict incr sizes [microns [dict get $device params w] 0.001]
    }
    set unit [lindex [lsort -stride 2 -index 1 -integer -decreasing $sizes] 0]

    # The columns must hold every cap of the netlist once: units by node and
    # plate, other caps by name with the column's node on their top plate
    set want [dict create]
    set others [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "cap_cmim"} continue
        if {[microns [dict get $device params w] 0.001] == $unit} {
            dict incr want [join [dict get $device nodes] /]
        } else {
            dict set others $name 1
        }
    }
    set have [dict create]
    set active 0
    foreach column $columns {
        lassign $column node bottom count extras
        dict incr have $node/$bottom $count
        set active [expr {max($active, $count + [llength $extras])}]
        set k 0
        foreach name $extras {
            if {![dict exists $others $name]} { error "column cap $name is not a non-unit cap of the netlist" }
            dict unset others $name
            lassign [dict get $devices $name nodes] top low
            if {$top ne $node} { error "$name has $top on its top plate, its column holds $node" }
            incr k
            if {$low ne $bottom && ($low ne "vss" || $count + $k != $active)} {
                error "$name has its bottom plate on $low; only the top slot may differ, on vss"
            }
        }
    }
    if {[dict size $others] > 0} { error "caps in no column: [dict keys $others]" }
    foreach key [lsort [dict keys [dict merge $want $have]]] {
        set w [expr {[dict exists $want $key] ? [dict get $want $key] : 0}]
        set h [expr {[dict exists $have $key] ? [dict get $have $key] : 0}]
        if {$w != $h} { error "columns hold $h units $key, the netlist $w" }
    }
    foreach column $columns {
        lassign $column node bottom count extras
        if {$count + [llength $extras] > $active} { error "column of $node/$bottom too tall" }
    }

    set plate [expr {$unit + 1.2}]
    set px [expr {$plate + $colgap}]
    set py [expr {$plate + $rowgap}]
    set rows [expr {$active + 2}]
    set cols [expr {[llength $columns] + 2}]

    cellname rename (UNNAMED) capbank_a
    box 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $unit
    dict set p l $unit
    magic::gencell sg13g2::cap_cmim unit0 {*}$p
    select cell unit0
    set unitcell [instance list celldef]
    delete

    # Origins: plate buses at the bottom, then the array, then the node buses
    set busy [dict create]
    set i 0
    foreach net $plates {
        dict set busy $net [expr {2.0 + $i * $buspitch}]
        incr i
    }
    set ybase [expr {2.0 + [llength $plates] * $buspitch + $tab + 1.5}]
    set rowy {}
    for {set g 0} {$g < $rows} {incr g} { lappend rowy [expr {$ybase + $g * $py}] }
    set ytop [expr {[lindex $rowy end] + $plate}]
    set nodey [dict create]
    set i 0
    foreach net $busorder {
        dict set nodey $net [expr {$ytop + $tab + 2.0 + $nodewidth / 2.0 + $i * $nodepitch}]
        incr i
    }
    set height [expr {[dict get $nodey [lindex $busorder end]] + $nodewidth / 2.0 + 4.0}]

    set xarray [expr {$xleft + [llength $slots] * $leftpitch + $tab + 1.0}]
    set colx {}
    for {set c 0} {$c < $cols} {incr c} { lappend colx [expr {$xarray + $c * $px}] }
    set xarrayend [expr {[lindex $colx end] + $plate}]
    set xright [expr {$xarrayend + $tab + 2.0}]
    set width [expr {$xright + [llength $nodes] * $rightpitch + 1.5}]

    set leftx [dict create]
    set i 0
    foreach net $slots {
        dict set leftx $net [expr {$xleft + $i * $leftpitch}]
        incr i
    }
    set rightx [dict create]
    set i 0
    foreach net $nodes {
        dict set rightx $net [expr {$xright + $i * $rightpitch}]
        incr i
    }
    set leftlow [dict create]

    # Dummy ring: both plates on vss, the top plate tied down on an outward tab,
    # neighbours joined by Metal5
    set mid [expr {$plate / 2.0}]
    for {set g 0} {$g < $rows} {incr g} {
        for {set c 0} {$c < $cols} {incr c} {
            if {$g > 0 && $g < $rows - 1 && $c > 0 && $c < $cols - 1} continue
            set x0 [lindex $colx $c]
            set y0 [lindex $rowy $g]
            box [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
            getcell $unitcell child ll
            if {$g == 0} {
                set dir s
            } elseif {$g == $rows - 1} {
                set dir n
            } elseif {$c == 0} {
                set dir w
            } else {
                set dir e
            }
            set via [expr {-$tab + 1.1}]
            foreach {layer x1 y1 x2 y2} [list \
                    metal5 [expr {$mid - 2.5}] -$tab [expr {$mid + 2.5}] 0.3 \
                    metal6 [expr {$mid - 1.0}] [expr {-$tab + 0.4}] [expr {$mid + 1.0}] 2.0 \
                    via5 [expr {$mid - 0.31}] [expr {$via - 0.31}] [expr {$mid + 0.31}] [expr {$via + 0.31}]] {
                rect $layer {*}[shift [facing $dir $x1 $y1 $x2 $y2 $plate] $x0 $y0]
            }
            # join to the next dummy along the ring
            if {($g == 0 || $g == $rows - 1) && $c < $cols - 1} {
                rect metal5 [expr {$x0 + $plate - 0.1}] [expr {$y0 + $mid - 3.0}] [expr {$x0 + $px + 0.1}] [expr {$y0 + $mid + 3.0}]
            }
            if {($c == 0 || $c == $cols - 1) && $g < $rows - 1} {
                rect metal5 [expr {$x0 + $mid - 3.0}] [expr {$y0 + $plate - 0.1}] [expr {$x0 + $mid + 3.0}] [expr {$y0 + $py + 0.1}]
            }
        }
    }

    # Columns
    set risers {}
    set straps {}
    for {set c 1} {$c < $cols - 1} {incr c} {
        lassign [lindex $columns [expr {$c - 1}]] node bottom count extras
        set x0 [lindex $colx $c]
        set xc [expr {$x0 + $mid}]
        # each slot: device name, its side, its bottom net
        set stack {}
        for {set r 0} {$r < $count} {incr r} { lappend stack [list "" $unit $bottom] }
        foreach name $extras {
            set device [dict get $devices $name]
            lappend stack [list $name [microns [dict get $device params w] 0.001] [lindex [dict get $device nodes] 1]]
        }
        set previous ""
        set g 1
        foreach slot $stack {
            lassign $slot name side low
            set y0 [lindex $rowy $g]
            set yc [expr {$y0 + $mid}]
            set half [expr {($side + 1.2) / 2.0}]
            set contact [expr {$side / 2.0 - 0.2}]
            if {$name eq ""} {
                box [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
                getcell $unitcell child ll
            } else {
                set p [sg13g2::cap_cmim_defaults]
                dict set p w $side
                dict set p l $side
                set lx [expr {round(($xc - $half) * 200) / 200.0}]
                set ly [expr {round(($yc - $half) * 200) / 200.0}]
                box [grid $lx]um [grid $ly]um [grid $lx]um [grid $ly]um
                magic::gencell sg13g2::cap_cmim $name {*}$p
            }
            if {$previous ne ""} {
                lassign $previous phalf pcontact plow
                set yb [expr {$yc - $py + $phalf - 0.1}]
                set yt [expr {$yc - $half + 0.1}]
                # bottom plates joined where they share a net
                if {$low eq $plow} {
                    set w [expr {min(12.0, 2.0 * $half, 2.0 * $phalf) / 2.0}]
                    rect metal5 [expr {$xc - $w}] $yb [expr {$xc + $w}] $yt
                }
                # top plates strapped on TopMetal1
                set w [expr {min(6.0, 2.0 * $contact, 2.0 * $pcontact) / 2.0}]
                rect metal6 [expr {$xc - $w}] [expr {$yc - $py + $pcontact - 0.1}] [expr {$xc + $w}] [expr {$yc - $contact + 0.1}]
            }
            if {$low ne $bottom} {
                # a vss bottom plate in a plate's column joins the top dummy
                rect metal5 [expr {$xc - 3.0}] [expr {$yc + $half - 0.1}] [expr {$xc + 3.0}] [expr {$y0 + $py + 0.1}]
            }
            set previous [list $half $contact $low]
            if {$name eq ""} { set topunit $yc }
            incr g
        }

        if {$bottom eq "vss"} {
            # fixed caps: the strip joins the bottom dummy
            set y0 [lindex $rowy 1]
            rect metal5 [expr {$xc - 3.0}] [expr {$y0 - $rowgap - 0.1}] [expr {$xc + 3.0}] [expr {$y0 + 0.1}]
        } else {
            # switched caps: the strip leaves through its bottom margin onto Metal4,
            # under the bottom dummy, down to its plate bus
            set y0 [lindex $rowy 1]
            set by [dict get $busy $bottom]
            rect via4 [expr {$xc - 6.0}] [expr {$y0 + 0.15}] [expr {$xc + 6.0}] [expr {$y0 + 0.45}]
            rect metal4 [expr {$xc - 1.5}] [expr {$by - $buswidth / 2.0}] [expr {$xc + 1.5}] [expr {$y0 + 0.45}]
            rect via3 [expr {$xc - 1.1}] [expr {$by - 0.3}] [expr {$xc + 1.1}] [expr {$by + 0.3}]
            lappend straps [list $bottom $xc]
        }

        # the node's riser on TopMetal2, from its top unit over the caps above
        # and the top dummy to its bus
        set ny [dict get $nodey $node]
        set r [expr {$riserw / 2.0}]
        rect via6 [expr {$xc - $r}] [expr {$topunit - $r}] [expr {$xc + $r}] [expr {$topunit + $r}]
        rect metal7 [expr {$xc - $r}] [expr {$topunit - $r}] [expr {$xc + $r}] [expr {$ny + $r}]
        rect via6 [expr {$xc - $r}] [expr {$ny - $r}] [expr {$xc + $r}] [expr {$ny + $r}]
        lappend risers [list $node $xc]
    }

    # Plate buses, from the left trunk to the last strap
    foreach net $plates {
        set xs [column_xs $straps $net plate]
        set by [dict get $busy $net]
        set xt [dict get $leftx $net]
        set b [expr {$buswidth / 2.0}]
        rect metal3 $xt [expr {$by - $b}] [expr {[tcl::mathfunc::max {*}$xs] + 1.5}] [expr {$by + $b}]
        rect via3 [expr {$xt + 0.4}] [expr {$by - 0.3}] [expr {$xt + $trunkw - 0.4}] [expr {$by + 0.3}]
        rect via4 [expr {$xt + 0.4}] [expr {$by - 0.3}] [expr {$xt + $trunkw - 0.4}] [expr {$by + 0.3}]
        lower leftlow $net [expr {$by - $b}]
    }

    # Node buses, from the pair's first riser to the right trunk, onto it through TopVia1
    set rightlow [dict create]
    foreach net $nodes {
        set xs {}
        foreach other [dict get $pair $net] { lappend xs {*}[column_xs $risers $other node] }
        set ny [dict get $nodey $net]
        set xt [dict get $rightx $net]
        set b [expr {$nodewidth / 2.0}]
        rect metal6 [expr {[tcl::mathfunc::min {*}$xs] - $riserw / 2.0}] [expr {$ny - $b}] [expr {$xt + $trunkw + 0.4}] [expr {$ny + $b}]
        rect via5 [expr {$xt + 0.27}] [expr {$ny - 0.5}] [expr {$xt + $trunkw - 0.27}] [expr {$ny + 0.5}]
        dict set rightlow $net [expr {$ny - 1.0}]
    }

    # vss: the dummy ring onto the left vss trunk
    set xt [dict get $leftx vss]
    foreach g [list 1 [expr {$rows - 2}]] {
        set y0 [lindex $rowy $g]
        rect metal5 $xt [expr {$y0 + $mid - 3.0}] [expr {$xarray + 0.1}] [expr {$y0 + $mid + 3.0}]
    }
    lower leftlow vss [lindex $rowy 0]

    # Plate switches and keepers on the left, two rows apart
    set lines [dict create]
    foreach entry $switches g {1 3 5 7} {
        lassign $entry net switch keeper
        set cy0 [expr {[lindex $rowy $g] + 2.0}]
        set m [place_guarded_mos $switch $xswitch [expr {$cy0 + 4.5}] {conn_gates 1}]
        set strips [dict get $m strips]
        lassign [bounds $strips] sx1 sy1 sx2 sy2
        if {$sy2 - $sy1 < 1.3} { error "$switch fingers too short for two Metal3 bars" }
        set vy1 [expr {$sy1 + 0.05}]; set vy2 [expr {$sy1 + 0.45}]
        set py1 [expr {$sy2 - 0.45}]; set py2 [expr {$sy2 - 0.05}]
        set i 0
        foreach r $strips {
            if {$i % 2 == 0} { strip_via2 $r $vy1 $vy2 } else { strip_via2 $r $py1 $py2 }
            incr i
        }
        to_trunk [lindex $strips 0 0] $vy1 $vy2 [dict get $leftx vss]
        to_trunk [lindex $strips 1 0] $py1 $py2 [dict get $leftx $net]
        ring_tie [dict get $m right] e [expr {($vy1 + $vy2) / 2.0}]
        lassign [dict get $m gtop] gx1 gy1 gx2 gy2
        rect metal2 $xrngb $gy1 $gx2 $gy2
        lower lines rngb $gy1

        # Gate contacts and vias are held back from the ends. At full length the
        # generator puts them within 0.18 um of the contacts of a narrow keeper.
        set m [place_guarded_mos $keeper $xkeeper [expr {$cy0 + 13.0}] {polycov 80 viagate 80}]
        lassign [dict get $m strips] drain source
        foreach r [list $drain $source] {
            lassign $r a b c d
            set mid [expr {($b + $d) / 2.0}]
            rect metal1 $a [expr {$mid - 0.25}] $c [expr {$mid + 0.25}]
            rect metal2 $a [expr {$mid - 0.4}] $c [expr {$mid + 0.4}]
        }
        strip_via2 $drain
        strip_via2 $source
        lassign $drain dx1 dy1 dx2 dy2
        lassign [dict get $m top] tx1 ty1 tx2 ty2
        set up [expr {$ty2 + 0.6}]
        rect metal3 [expr {$dx1 - 0.05}] $dy1 [expr {$dx2 + 0.05}] $up
        to_trunk [expr {$dx1 - 0.05}] [expr {$up - 0.4}] $up [dict get $leftx $net]
        lassign $source qx1 qy1 qx2 qy2
        set qc [expr {($qy1 + $qy2) / 2.0}]
        to_trunk [expr {$qx1 - 0.05}] [expr {$qc - 0.15}] [expr {$qc + 0.15}] [dict get $leftx vss]
        ring_tie [dict get $m right] e $qc
        lassign [dict get $m gbot] gx1 gy1 gx2 gy2
        lassign [dict get $m bottom] bx1 by1 bx2 by2
        set down [expr {$by1 - 0.7}]
        rect metal2 [expr {$gx1 + 0.1}] $down [expr {$gx1 + 0.4}] $gy2
        rect via2 [expr {$gx1 + 0.1}] $down [expr {$gx1 + 0.4}] [expr {$down + 0.3}]
        rect metal3 $xvbn $down [expr {$gx1 + 0.4}] [expr {$down + 0.3}]
        lower lines vbn $down
    }

    # Range inverter near the range pin
    set yinv [expr {[lindex $rowy end] + 2.0}]
    set n [place_guarded_mos Mi_n $xinv $yinv {conn_gates 1}]
    lassign [dict get $n top] a b c ntop
    set p [place_guarded_mos Mi_p $xinv [expr {$ntop + 5.0}] {conn_gates 1}]
    set pl [expr {[lindex [dict get $p bottom] 1]}]
    set ny [expr {($ntop + $pl) / 2.0}]
    lassign [dict get $n strips] nd ns
    lassign [dict get $p strips] pd ps
    foreach r [list $nd $ns $pd $ps] { strip_via2 $r }

    # spare gate contacts widened to the minimum Metal2 area
    foreach r [list [dict get $n gbot] [dict get $p gtop]] {
        lassign $r a b c d
        rect metal2 [expr {$xinv - 0.45}] $b [expr {$xinv + 0.45}] $d
    }

    # drains to rngb
    rect metal3 [expr {[lindex $nd 0] - 0.05}] [lindex $nd 1] [expr {[lindex $pd 2] + 0.05}] [lindex $pd 3]
    rect metal3 $xrngb [expr {$ny - 0.8}] [expr {[lindex $nd 2] + 0.05}] [expr {$ny - 0.5}]
    rect via2 $xrngb [expr {$ny - 0.8}] [expr {$xrngb + 0.6}] [expr {$ny - 0.5}]
    rect metal2 $xrngb [dict get $lines rngb] [expr {$xrngb + 0.6}] [expr {$ny - 0.5}]

    # gates to range
    lassign [dict get $n gtop] a gy1 c d
    lassign [dict get $p gbot] a b c gy2
    rect metal2 [expr {$xinv - 0.1}] $gy1 [expr {$xinv + 0.1}] $gy2
    rect metal2 [expr {$xinv - 0.1}] [expr {$ny + 0.3}] [expr {$xinv + 1.2}] [expr {$ny + 0.6}]
    rect via2 [expr {$xinv + 0.9}] [expr {$ny + 0.3}] [expr {$xinv + 1.2}] [expr {$ny + 0.6}]
    rect metal3 [expr {$xinv + 0.9}] [expr {$ny + 0.3}] [expr {$xrange + 0.6}] [expr {$ny + 0.6}]
    rect metal3 $xrange [expr {$ny + 0.3}] [expr {$xrange + 0.6}] $height

    # Mi_n source and ring to vss, below the inverter
    lassign $ns a b c d
    set sc [expr {($a + $c) / 2.0}]
    lassign [dict get $n bottom] bx1 by1 bx2 by2
    set vssy [expr {$by1 - 1.0}]
    rect metal3 [expr {$a - 0.05}] $vssy [expr {$c + 0.05}] $d
    ring_tie [dict get $n bottom] s $sc
    to_trunk [expr {$a - 0.05}] $vssy [expr {$vssy + 0.3}] [dict get $leftx vss]

    # Mi_p source and ring to vdd, up to the pin
    lassign $ps a b c d
    set sc [expr {($a + $c) / 2.0}]
    rect metal3 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $height
    ring_tie [dict get $p top] n $sc
    set xvdd $sc

    # Gate lines
    rect metal3 $xvbn [dict get $lines vbn] [expr {$xvbn + 0.6}] $height

    # Trunks
    set top $height
    dict for {net xt} $leftx {
        set high [expr {$net eq "vss" ? $top : [lindex $rowy 8] + $plate}]
        rect metal5 $xt [dict get $leftlow $net] [expr {$xt + $trunkw}] $high
    }
    dict for {net xt} $rightx {
        rect metal5 $xt [dict get $rightlow $net] [expr {$xt + $trunkw}] $top
    }

    # Pins on Metal3 at the top edge
    set pins [dict create]
    foreach net $nodes {
        set xt [dict get $rightx $net]
        dict set pins $net [list $xt [expr {$top - 2.0}] [expr {$xt + $trunkw}] $top]
    }
    set xt [dict get $leftx vss]
    dict set pins vss [list $xt [expr {$top - 2.0}] [expr {$xt + $trunkw}] $top]
    dict set pins range [list [expr {$xrange - 0.4}] [expr {$top - 1.4}] [expr {$xrange + 1.0}] $top]
    dict set pins vbn [list [expr {$xvbn - 0.4}] [expr {$top - 1.4}] [expr {$xvbn + 1.0}] $top]
    dict set pins vdd [list [expr {$xvdd - 0.7}] [expr {$top - 1.4}] [expr {$xvdd + 0.7}] $top]
    foreach net [concat $nodes vss] {
        lassign [dict get $pins $net] x1 y1 x2 y2
        rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        rect via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }
    set index 1
    foreach net $ports {
        lassign [dict get $pins $net] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 $y2
        label $net c metal3
        port make $index
        incr index
    }

    property FIXED_BBOX "0 0 [grid $width] [grid $height]"
    select clear
    save capbank_a
    writeall force
    gds write capbank_a.gds

    foreach net $ports {
        lassign [dict get $pins $net] x1 y1 x2 y2
        puts "PORT $net Metal3 [grid $x1] [grid $y1] [grid $x2] [grid $y2]"
    }
    puts "SIZE [grid $width] [grid $height]"
} err]} {
    puts stderr "capbank_a: $err"
    puts stderr $errorInfo
}
quit -noprompt
