# capbank_a layout: every cap of the four nodes in one MIM array, switches below it, trim gates on the left

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set netlist [file join $here .. build netlists capbank_a.lvs.spice]

# Floorplan (um); rows counts the array's rows of caps inside the dummy ring. Six rows
# bring the array near the width of the four gm units above it. More rows save few
# columns, because every plate net of a node needs a run of its own and a column holds two.
set rows 6
set rowgap 1.0
set ringw 5.0
set colgap 2.0
set tab 2.5
set lane_width 0.6
set exit_width 1.0
set bus_pitch 1.0
set bus_width 0.4
set device_gap 1.0
set track_pitch 0.7
set riserw 2.2
set nodewidth 2.2
set nodepitch 5.0
set group_gap 4.0
set logic_gap 1.0
set output_pitch 1.0
set lead_pitch 1.2
set trunkw 1.0

# node pins about the bank's middle
set pinx {xp -6.0 yp -2.5 yn 2.5 xn 6.0}

# left edge: pins, then the vbn, vdd and vss trunks (Metal3)
set trunkx {vbn 2.0 vdd 4.0 vss 6.0}
set xlogic 10.0

# Trim gates in two tiers, each a row of NMOS under a row of PMOS; inv is the range
# inverter
set tiers {{0 1 2 3} {4 5 6 inv}}

# node caps

# Caps with node on the top plate, grouped by the bottom plate's net, largest first
proc node_caps {node} {
    global devices
    set groups [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "cap_cmim"} continue
        lassign [dict get $device nodes] top bottom
        if {$top ne $node} continue
        dict lappend groups $bottom [list $name [microns [dict get $device params w] 0.001]]
    }
    dict for {net caps} $groups {
        dict set groups $net [lsort -real -decreasing -index 1 [lsort -dictionary -index 0 $caps]]
    }
    return $groups
}

# Runs of at most rows caps, split as evenly as the count allows
proc split_run {caps rows} {
    set n [llength $caps]
    set k [expr {($n + $rows - 1) / $rows}]
    set pieces {}
    set first 0
    for {set i 0} {$i < $k} {incr i} {
        set size [expr {$n / $k + ($i < $n % $k ? 1 : 0)}]
        lappend pieces [lrange $caps $first [expr {$first + $size - 1}]]
        incr first $size
    }
    return $pieces
}

# Columns of one node. A column holds caps of one node only, so its top plates are
# one TopMetal1 strap with one TopMetal2 riser, and no wire of another node runs
# under a plate. Its bottom plates form at most two runs: the lower one leaves
# straight down through the bottom dummy on Metal4, the upper one through a Metal4
# lane in the column gap beside the lower run, so each plate meets its switch just
# below the array and an off trim's plate sees little besides its own caps. Runs
# are paired largest first, the shorter of a pair below to keep its lane short;
# fixed caps and dummy fillers go on top and join the top dummy. Columns sharing a
# plate net sit side by side, those of the switched plate first.
proc pack_columns {node groups rows} {
    set pieces {}
    dict for {net caps} $groups {
        if {$net eq "vss"} continue
        foreach piece [split_run $caps $rows] { lappend pieces [list $net $piece] }
    }
    set pieces [lsort -command {apply {{a b} {
        expr {[llength [lindex $b 1]] - [llength [lindex $a 1]]}
    }}} $pieces]
    set columns {}
    while {[llength $pieces] > 0} {
        set first [lindex $pieces 0]
        set pieces [lrange $pieces 1 end]
        set room [expr {$rows - [llength [lindex $first 1]]}]
        set partner -1
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            if {[llength [lindex $pieces $i 1]] <= $room} { set partner $i; break }
        }
        if {$partner < 0} {
            lappend columns [dict create node $node bottom $first lane {} top {}]
        } else {
            set second [lindex $pieces $partner]
            set pieces [lreplace $pieces $partner $partner]
            lappend columns [dict create node $node bottom $second lane $first top {}]
        }
    }

    # fixed caps into the free tops, most room first, then columns of their own
    set fixed [expr {[dict exists $groups vss] ? [dict get $groups vss] : {}}]
    while {[llength $fixed] > 0} {
        set best -1
        set most 0
        for {set i 0} {$i < [llength $columns]} {incr i} {
            set room [expr {$rows - [column_used [lindex $columns $i]]}]
            if {$room > $most} { set most $room; set best $i }
        }
        if {$best < 0} {
            lappend columns [dict create node $node bottom {} lane {} top {}]
            continue
        }
        set column [lindex $columns $best]
        dict set column top [concat [dict get $column top] [lrange $fixed 0 [expr {$most - 1}]]]
        lset columns $best $column
        set fixed [lrange $fixed $most end]
    }

    # order: switched plate first, then each column beside one that shares a net
    set switched p$node
    set ordered {}
    set rest {}
    foreach column $columns {
        if {$switched in [column_nets $column]} { lappend ordered $column } else { lappend rest $column }
    }
    while {[llength $rest] > 0} {
        set pick 0
        if {[llength $ordered] > 0} {
            set last [column_nets [lindex $ordered end]]
            for {set i 0} {$i < [llength $rest]} {incr i} {
                foreach net [column_nets [lindex $rest $i]] {
                    if {$net in $last} { set pick $i; break }
                }
                if {$pick == $i && $i > 0} break
            }
        }
        lappend ordered [lindex $rest $pick]
        set rest [lreplace $rest $pick $pick]
    }
    return $ordered
}

proc column_used {column} {
    set used [llength [dict get $column top]]
    foreach part {bottom lane} {
        set run [dict get $column $part]
        if {[llength $run] > 0} { incr used [llength [lindex $run 1]] }
    }
    return $used
}

proc column_nets {column} {
    set nets {}
    foreach part {bottom lane} {
        set run [dict get $column $part]
        if {[llength $run] > 0} { lappend nets [lindex $run 0] }
    }
    return $nets
}

# The n node's column of a p node's column: names and nets mapped
proc partner_column {column map} {
    set out [dict create node [string map $map [dict get $column node]] top {}]
    foreach part {bottom lane} {
        set run [dict get $column $part]
        if {[llength $run] == 0} { dict set out $part {}; continue }
        dict set out $part [list [string map $map [lindex $run 0]] \
            [lmap cap [lindex $run 1] {list [string map $map [lindex $cap 0]] [lindex $cap 1]}]]
    }
    dict set out top [lmap cap [dict get $column top] {list [string map $map [lindex $cap 0]] [lindex $cap 1]}]
    return $out
}

# Devices of one group of the trim gates, NMOS (n) or PMOS (p), left to right
proc gate_group {group kind} {
    if {$group eq "inv"} { return [list Mi_$kind] }
    set k $group
    if {$kind eq "n"} { return [list Mtb_${k}_n Mt4_${k}_n Mt1_${k}_na Mt1_${k}_nb] }
    return [list Mtb_${k}_p Mt4_${k}_p Mt1_${k}_pa Mt1_${k}_pb]
}

# Rows of gate groups left to right from X with their SIDE edge at Y0: the placed
# rows and the highest device top among them
proc place_groups {rows x y0 side} {
    global logic_gap group_gap
    set placed {}
    foreach row $rows {
        set w [row_width $row $logic_gap]
        lappend placed [place_row $row [expr {$x + $w / 2.0}] $y0 $side $logic_gap]
        set x [expr {$x + $w + $group_gap}]
    }
    set top 0
    foreach row $placed { foreach dev $row { set top [expr {max($top, [dict get $dev y1])}] } }
    return [list $placed $top]
}

# bare NMOS of the switch row, one generated cell for every size, with its contact
# columns and gate contact in the cell's own coordinates
set bare_cells [dict create]
proc bare_nmos {w l nf} {
    global bare_cells
    set key [list $w $l $nf]
    if {![dict exists $bare_cells $key]} {
        set params [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w $w l $l nf $nf \
            guard 0 topc 1 botc 0 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
        # The gate contact of a long gate is held back from the contacts, and its
        # Metal1 stays over the poly contact only, 0.18 um from the diffusion contacts.
        if {$l > 1.0} {
            dict set params polycov 80
            dict set params conn_gates 0
        }
        set top [cellname list self]
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params]
        load $cell
        writeall force $cell
        load $top
        set shapes [read_mag $cell.mag]
        set all {}
        foreach layer {ndiff poly metal1} { lappend all {*}[dict get $shapes $layer] }
        dict set bare_cells $key [dict create cell $cell \
            contacts [lsort -real -index 0 [clusters [dict get $shapes ndiffc]]] \
            gate [bounds [dict get $shapes polycont]] bbox [bounds $all]]
    }
    return [dict get $bare_cells $key]
}

if {[catch {
    read_netlist $netlist capbank_a
    set drawn {}

    # Unit size: the most common cap side in the netlist
    set sizes [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "cap_cmim"} continue
        dict incr sizes [microns [dict get $device params w] 0.001]
    }
    set unit [lindex [lsort -stride 2 -index 1 -integer -decreasing $sizes] 0]

    # Every cap sits on one of the four nodes, and each n node is its p node renamed
    set ncaps 0
    dict for {name device} $devices {
        if {[dict get $device model] eq "cap_cmim"} { incr ncaps }
    }
    set drawn_caps 0
    foreach {p n} {xp xn yp yn} {
        set pg [node_caps $p]
        set ng [node_caps $n]
        dict for {net caps} $pg { incr drawn_caps [expr {2 * [llength $caps]}] }
        set mapped [dict create]
        dict for {net caps} $pg {
            dict set mapped [string map [list $p $n] $net] \
                [lmap cap $caps {list [string map [list $p $n] [lindex $cap 0]] [lindex $cap 1]}]
        }
        if {[lsort -stride 2 -index 0 $mapped] ne [lsort -stride 2 -index 0 $ng]} {
            error "$n is not $p renamed: its caps differ"
        }
    }
    if {$drawn_caps != $ncaps} { error "[expr {$ncaps - $drawn_caps}] caps sit on no node" }

    # Columns: the left half x then y columns of the p nodes, the right half the
    # mirror of the left with the n nodes, so xp and xn (yp and yn) see the same wiring
    set half {}
    foreach node {xp yp} {
        lappend half {*}[pack_columns $node [node_caps $node] $rows]
    }
    set interior {}
    foreach column $half { lappend interior [dict merge $column {side p}] }
    foreach column [lreverse $half] {
        lappend interior [dict merge [partner_column $column {xp xn yp yn}] {side n}]
    }
    set halfcount [llength $half]

    # Plate devices: each plate net's switch, or range switch and keeper
    set plate_devices [dict create]
    dict for {name device} $devices {
        if {[dict get $device model] ne "sg13_lv_nmos"} continue
        set drain [lindex [dict get $device nodes] 0]
        if {[regexp {^p(1|4)?(x|y)(p|n)(_\d+)?$} $drain]} { dict lappend plate_devices $drain $name }
    }

    set plate [expr {$unit + 1.2}]
    set mid [expr {$plate / 2.0}]
    set px [expr {$plate + $colgap}]
    set py [expr {$plate + $rowgap}]
    set arrayrows [expr {$rows + 2}]
    set cols [expr {[llength $interior] + 2}]

    units microns
    snap internal
    drc off
    if {[file exists capbank_a.mag]} { file delete capbank_a.mag }
    load capbank_a
    box 0 0 0 0
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $unit
    dict set p l $unit
    magic::gencell sg13g2::cap_cmim unit0 {*}$p
    select cell unit0
    set unitcell [instance list celldef]
    delete

    # switch cells first, since their heights set the row below the array
    set switch_sizes [dict create]
    dict for {net names} $plate_devices {
        foreach name $names {
            set size [mos_size $name]
            dict set switch_sizes $name [bare_nmos [dict get $size w] [dict get $size l] [dict get $size nf]]
        }
    }
    set gate_top 0
    dict for {name geometry} $switch_sizes {
        lassign [lindex [dict get $geometry contacts] 0] a b c d
        lassign [dict get $geometry gate] ga gb gc gd
        set gate_top [expr {max($gate_top, $gd - $b)}]
    }

    # Heights, bottom up: the switch row's vss rail, the switches, the gate channel,
    # the landing of the plate wires, the plate buses, the array, the node buses
    set ysrail 1.0
    set ycontact [expr {$ysrail + 1.45}]
    set gate_nets {}
    for {set k 0} {$k < 7} {incr k} { lappend gate_nets on1_$k on4_$k }
    lappend gate_nets rngb vbn
    set y [expr {$ycontact + $gate_top + 0.9}]
    foreach net $gate_nets {
        track gates $net $y
        set y [expr {$y + $track_pitch}]
    }
    set yland [expr {$y + 0.6}]
    set ybus0 [expr {$yland + 1.3}]

    # x of the array
    set ncorridor 15
    set logic_width 0
    foreach tier $tiers {
        set w [expr {-$group_gap}]
        foreach group $tier {
            set widths {}
            foreach kind {n p} {
                lappend widths [row_width [lmap name [gate_group $group $kind] {list $name $name}] $logic_gap]
            }
            set w [expr {$w + [tcl::mathfunc::max {*}$widths] + $group_gap}]
        }
        set logic_width [expr {max($logic_width, $w)}]
    }
    set xrange [expr {$xlogic + 0.5}]
    set xgroups [expr {$xrange + 3.0}]
    set xcorridor [expr {$xgroups + $logic_width + 3.0}]
    set xarray [expr {$xcorridor + $ncorridor * $output_pitch + $tab + 2.0}]
    set ringplate [expr {$ringw + 1.2}]
    set colx [list $xarray]
    set colw [list $ringplate]
    for {set c 1} {$c < $cols} {incr c} {
        lappend colx [expr {$xarray + $ringplate + $colgap + ($c - 1) * $px}]
        lappend colw [expr {$c < $cols - 1 ? $plate : $ringplate}]
    }
    set xarrayend [expr {[lindex $colx end] + $ringplate}]
    set xm [expr {([lindex $colx 0] + $xarrayend) / 2.0}]
    set width [expr {$xarrayend + $tab + 2.0}]

    # Exits of every column: {net x kind column}
    set exits {}
    set interior_x [dict create]
    for {set i 0} {$i < [llength $interior]} {incr i} {
        set column [lindex $interior $i]
        set x0 [lindex $colx [expr {$i + 1}]]
        set xc [expr {$x0 + $mid}]
        set xl [expr {[dict get $column side] eq "p" ? $x0 - $colgap / 2.0 : $x0 + $plate + $colgap / 2.0}]
        dict set interior_x $i [list $x0 $xc $xl]
        foreach part {bottom lane} x [list $xc $xl] {
            set run [dict get $column $part]
            if {[llength $run] > 0} {
                lappend exits [dict create net [lindex $run 0] x $x kind $part column $i]
            }
        }
    }

    # Switch row, p half: each device under its plate's exit, pushed right where it
    # would overlap its neighbour. Cs plates hang their keeper under the first exit
    # and their range switch under the second.
    set wanted {}
    dict for {net names} $plate_devices {
        set xs {}
        foreach exit $exits {
            if {[dict get $exit net] eq $net && [dict get $exit column] < $halfcount} {
                lappend xs [dict get $exit x]
            }
        }
        if {[llength $xs] == 0} continue
        set xs [lsort -real $xs]
        set names [lsort $names]
        foreach name $names {
            set at [lindex $xs 0]
            if {[string match Ms* $name] && [llength $xs] > 1} { set at [lindex $xs 1] }
            lappend wanted [list $name $net $at]
        }
    }
    set wanted [lsort -real -index 2 $wanted]
    set placed {}
    set right [expr {[lindex $colx 0]}]
    foreach entry $wanted {
        lassign $entry name net at
        set geometry [dict get $switch_sizes $name]
        set contacts [dict get $geometry contacts]
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set which [expr {[llength $contacts] > 2 ? [llength $contacts] / 2 : 0}]
        if {$which % 2 == 1} { incr which }
        lassign [lindex $contacts $which] a b c d
        set ox [expr {$at - ($a + $c) / 2.0}]
        if {$ox + $bx1 < $right + $device_gap} { set ox [expr {$right + $device_gap - $bx1}] }
        set ox [expr {round($ox * 200.0) / 200.0}]
        set right [expr {$ox + $bx2}]
        lappend placed [list $name $net $ox]
    }
    if {$right > $xm - $device_gap / 2.0} { error "the p half's switches reach past the middle" }

    # Both halves: devices with their plate contacts. An n device is its p partner
    # placed at the mirrored origin; the cells are symmetric about their origin.
    set switches {}
    foreach entry $placed {
        lassign $entry name net ox
        foreach side {p n} {
            if {$side eq "p"} {
                set dname $name
                set dnet $net
                set dx $ox
            } else {
                set map [expr {[string match *x* $net] ? {xp xn} : {yp yn}}]
                set dname [string map $map $name]
                set dnet [string map $map $net]
                set dx [expr {round((2.0 * $xm - $ox) * 200.0) / 200.0}]
            }
            set geometry [dict get $switch_sizes $name]
            set oy [expr {$ycontact - [lindex [dict get $geometry contacts] 0 1]}]
            set contacts [lmap r [dict get $geometry contacts] {shift $r $dx $oy}]
            set n [llength $contacts]
            set plates {}
            set sources {}
            for {set i 0} {$i < $n} {incr i} {
                set index [expr {$side eq "p" ? $i : $n - 1 - $i}]
                set r [lindex $contacts $i]
                if {$index % 2 == 0} { lappend plates $r } else { lappend sources $r }
            }
            lappend switches [dict create name $dname net $dnet ox $dx oy $oy \
                cell [dict get $geometry cell] plates $plates sources $sources \
                gate [shift [dict get $geometry gate] $dx $oy] side $side]
        }
    }

    # Plate wires: a net whose devices all sit under its only exit goes straight
    # down; any other gets a Metal3 bus below the array, on a track of its own
    # where it would meet another, the same track for both halves.
    set devx [dict create]
    set switch_at [dict create]
    foreach switch $switches {
        set r [lindex [dict get $switch plates] [expr {[llength [dict get $switch plates]] / 2}]]
        dict set switch_at [dict get $switch name] [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        dict lappend devx [dict get $switch net] [dict get $switch_at [dict get $switch name]]
    }
    set segments {}
    dict for {net xs} $devx {
        set exs {}
        foreach exit $exits {
            if {[dict get $exit net] eq $net} { lappend exs [dict get $exit x] }
        }
        set direct [expr {[llength $exs] == 1}]
        foreach x $xs {
            if {abs($x - [lindex $exs 0]) > 0.01} { set direct 0 }
        }
        if {!$direct} {
            set all [concat $exs $xs]
            lappend segments [list $net [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
        }
    }
    set tracks {}
    set bustrack [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        if {$x1 > $xm} continue
        set t 0
        while {$t < [llength $tracks] && [lindex $tracks $t] > $x1 - 1.5} { incr t }
        if {$t == [llength $tracks]} { lappend tracks $x2 } else { lset tracks $t $x2 }
        dict set bustrack $net $t
        set map [expr {[string match *x* $net] ? {xp xn} : {yp yn}}]
        dict set bustrack [string map $map $net] $t
    }
    set nbus [llength $tracks]
    set ybase [expr {$ybus0 + $nbus * $bus_pitch + $tab + 1.0}]

    set rowy [list $ybase]
    set rowh [list $ringplate]
    for {set g 1} {$g < $arrayrows} {incr g} {
        lappend rowy [expr {$ybase + $ringplate + $rowgap + ($g - 1) * $py}]
        lappend rowh [expr {$g < $arrayrows - 1 ? $plate : $ringplate}]
    }
    set ytop [expr {[lindex $rowy end] + $ringplate}]
    set ny [expr {$ytop + $tab + 2.0 + $nodewidth / 2.0}]
    set nodey [dict create yp $ny yn $ny xp [expr {$ny + $nodepitch}] xn [expr {$ny + $nodepitch}]]
    set height [expr {$ny + $nodepitch + $nodewidth / 2.0 + 5.0}]

    # Dummy ring: both plates on vss, the top plate tied down on an outward tab,
    # neighbours joined by Metal5. The ring's dummies are strips of the ring width
    # rather than units, which keeps the total MIM area under the kit's recommended
    # chip total (MIM.gR) with room for the trims to grow.
    set ringcells [dict create]
    foreach {kind w l} [list row $unit $ringw column $ringw $unit corner $ringw $ringw] {
        set p [sg13g2::cap_cmim_defaults]
        dict set p w $w
        dict set p l $l
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim ring_$kind {*}$p
        select cell ring_$kind
        dict set ringcells $kind [instance list celldef]
        delete
    }
    for {set g 0} {$g < $arrayrows} {incr g} {
        for {set c 0} {$c < $cols} {incr c} {
            set edge_row [expr {$g == 0 || $g == $arrayrows - 1}]
            set edge_column [expr {$c == 0 || $c == $cols - 1}]
            if {!$edge_row && !$edge_column} continue
            set x0 [lindex $colx $c]
            set y0 [lindex $rowy $g]
            set cw [lindex $colw $c]
            set ch [lindex $rowh $g]
            set cx [expr {$x0 + $cw / 2.0}]
            set cy [expr {$y0 + $ch / 2.0}]
            set kind [expr {$edge_row && $edge_column ? "corner" : ($edge_row ? "row" : "column")}]
            box [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
            getcell [dict get $ringcells $kind] child ll
            if {$g == 0} {
                set dir s
            } elseif {$g == $arrayrows - 1} {
                set dir n
            } elseif {$c == 0} {
                set dir w
            } else {
                set dir e
            }
            # tab: Metal5 out of the bottom plate, TopMetal1 from the top plate, TopVia1
            switch $dir {
                s {
                    rect metal5 [expr {$cx - 2.5}] [expr {$y0 - $tab}] [expr {$cx + 2.5}] [expr {$y0 + 0.3}]
                    rect metal6 [expr {$cx - 1.0}] [expr {$y0 - $tab + 0.4}] [expr {$cx + 1.0}] [expr {$y0 + 2.0}]
                    set v [list $cx [expr {$y0 - $tab + 1.1}]]
                }
                n {
                    set y1 [expr {$y0 + $ch}]
                    rect metal5 [expr {$cx - 2.5}] [expr {$y1 - 0.3}] [expr {$cx + 2.5}] [expr {$y1 + $tab}]
                    rect metal6 [expr {$cx - 1.0}] [expr {$y1 - 2.0}] [expr {$cx + 1.0}] [expr {$y1 + $tab - 0.4}]
                    set v [list $cx [expr {$y1 + $tab - 1.1}]]
                }
                w {
                    rect metal5 [expr {$x0 - $tab}] [expr {$cy - 2.5}] [expr {$x0 + 0.3}] [expr {$cy + 2.5}]
                    rect metal6 [expr {$x0 - $tab + 0.4}] [expr {$cy - 1.0}] [expr {$x0 + 2.0}] [expr {$cy + 1.0}]
                    set v [list [expr {$x0 - $tab + 1.1}] $cy]
                }
                e {
                    set x1 [expr {$x0 + $cw}]
                    rect metal5 [expr {$x1 - 0.3}] [expr {$cy - 2.5}] [expr {$x1 + $tab}] [expr {$cy + 2.5}]
                    rect metal6 [expr {$x1 - 2.0}] [expr {$cy - 1.0}] [expr {$x1 + $tab - 0.4}] [expr {$cy + 1.0}]
                    set v [list [expr {$x1 + $tab - 1.1}] $cy]
                }
            }
            lassign $v vx vy
            rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
            # join to the next dummy along the ring
            if {$edge_row && $c < $cols - 1} {
                rect metal5 [expr {$x0 + $cw - 0.1}] [expr {$cy - 2.0}] [expr {[lindex $colx [expr {$c + 1}]] + 0.1}] [expr {$cy + 2.0}]
            }
            if {$edge_column && $g < $arrayrows - 1} {
                rect metal5 [expr {$cx - 2.0}] [expr {$y0 + $ch - 0.1}] [expr {$cx + 2.0}] [expr {[lindex $rowy [expr {$g + 1}]] + 0.1}]
            }
        }
    }

    # Columns
    set risers {}
    set exit_top [dict create]
    for {set i 0} {$i < [llength $interior]} {incr i} {
        set column [lindex $interior $i]
        lassign [dict get $interior_x $i] x0 xc xl
        set node [dict get $column node]

        # slots from the bottom: {name side bottom-net role}
        set stack {}
        foreach part {bottom lane} {
            set run [dict get $column $part]
            if {[llength $run] == 0} continue
            foreach cap [lindex $run 1] { lappend stack [list [lindex $cap 0] [lindex $cap 1] [lindex $run 0] $part] }
        }
        foreach cap [dict get $column top] { lappend stack [list [lindex $cap 0] [lindex $cap 1] vss fixed] }
        while {[llength $stack] < $rows} { lappend stack [list "" $unit vss filler] }

        set previous ""
        set landing ""
        for {set r 0} {$r <= $rows} {incr r} {
            set g [expr {$r + 1}]
            set y0 [lindex $rowy $g]
            if {$r == $rows} {
                # the top dummy, for the joins of a filler or fixed cap below it
                set slot [list "" $ringw vss dummy]
                set yc [expr {$y0 + $ringplate / 2.0}]
            } else {
                set slot [lindex $stack $r]
                set yc [expr {$y0 + $mid}]
            }
            lassign $slot name side low role
            set half [expr {($side + 1.2) / 2.0}]
            set contact [expr {$side / 2.0 - 0.2}]
            if {$r < $rows} {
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
            }
            if {$previous ne ""} {
                lassign $previous phalf pcontact plow prole pyc
                set yb [expr {$pyc + $phalf - 0.1}]
                set yt [expr {$yc - $half + 0.1}]
                # bottom plates joined where they share a net
                if {$low eq $plow} {
                    set w [expr {min(12.0, 2.0 * ($role eq "dummy" ? $plate / 2.0 : $half), 2.0 * $phalf) / 2.0}]
                    rect metal5 [expr {$xc - $w}] $yb [expr {$xc + $w}] $yt
                }
                # top plates strapped on TopMetal1, the node's and the fillers' apart
                set node_pair [expr {$role ni {filler dummy} && $prole ni {filler dummy}}]
                set dummy_pair [expr {$role in {filler dummy} && $prole eq "filler"}]
                if {$node_pair || $dummy_pair} {
                    set w [expr {min(6.0, 2.0 * ($role eq "dummy" ? $unit / 2.0 - 0.2 : $contact), 2.0 * $pcontact) / 2.0}]
                    rect metal6 [expr {$xc - $w}] [expr {$pyc + $pcontact - 0.1}] [expr {$xc + $w}] [expr {$yc - $contact + 0.1}]
                }
            }
            if {$r < $rows && $role ni {filler dummy}} {
                if {$landing eq "" || $side >= [lindex $landing 1] - 0.001} { set landing [list $yc $side] }
            }
            set previous [list $half $contact $low $role $yc]

            # exits: the lower run straight down from its first cap, the upper run
            # from its first cap's side into the lane
            if {$r == 0 && $role eq "bottom"} {
                set yb [expr {$yc - $half}]
                set w [expr {min($exit_width, 2.0 * $half - 0.6) / 2.0}]
                rect via4 [expr {$xc - $w + 0.1}] [expr {$yb + 0.15}] [expr {$xc + $w - 0.1}] [expr {$yb + 0.55}]
                rect metal4 [expr {$xc - $w}] [expr {$yb + 0.05}] [expr {$xc + $w}] [expr {$yb + 0.65}]
                dict set exit_top $i,bottom [list [expr {$yb + 0.65}] [expr {2.0 * $w}]]
            }
            if {$role eq "lane" && ($r == 0 || [lindex [lindex $stack [expr {$r - 1}]] 3] ne "lane")} {
                set yb [expr {$yc - $half}]
                set edge [expr {[dict get $column side] eq "p" ? $xc - $half : $xc + $half}]
                set ty1 [expr {$yb + 0.3}]
                set ty2 [expr {$yb + 1.3}]
                rect metal5 [expr {min($edge, $xl) - 0.4}] $ty1 [expr {max($edge, $xl) + 0.4}] $ty2
                rect via4 [expr {$xl - 0.3}] [expr {$ty1 + 0.2}] [expr {$xl + 0.3}] [expr {$ty2 - 0.2}]
                rect metal4 [expr {$xl - $lane_width / 2.0}] $ty1 [expr {$xl + $lane_width / 2.0}] $ty2
                dict set exit_top $i,lane [list $ty2 $lane_width]
            }
        }

        # the node's riser on TopMetal2, from its largest cap up to its bus
        lassign $landing ly lside
        set r [expr {$riserw / 2.0}]
        if {$lside / 2.0 - 0.2 < $r + 0.2} {
            rect metal6 [expr {$xc - $r - 0.2}] [expr {$ly - $r - 0.2}] [expr {$xc + $r + 0.2}] [expr {$ly + $r + 0.2}]
        }
        set ny [dict get $nodey $node]
        rect via6 [expr {$xc - $r}] [expr {$ly - $r}] [expr {$xc + $r}] [expr {$ly + $r}]
        rect metal7 [expr {$xc - $r}] [expr {$ly - $r}] [expr {$xc + $r}] [expr {$ny + $r}]
        rect via6 [expr {$xc - $r}] [expr {$ny - $r}] [expr {$xc + $r}] [expr {$ny + $r}]
        lappend risers [list $node $xc]
    }

    # Node buses on TopMetal1, the y buses above the array and the x buses above
    # them, each from its node's outer column to its pin beside the middle of the
    # bank, where the four pins sit together: xp yp | yn xn. Each riser ends at its
    # own bus, so no riser crosses a bus of another node.
    set pins [dict create]
    set r [expr {$riserw / 2.0}]
    set b [expr {$nodewidth / 2.0}]
    foreach node {xp xn yp yn} {
        set ny [dict get $nodey $node]
        set xs [lsort -real [lmap riser $risers {expr {[lindex $riser 0] eq $node ? [lindex $riser 1] : [continue]}}]]
        set xpin [expr {$xm + [dict get $pinx $node]}]
        set x1 [expr {min([lindex $xs 0] - $r, $xpin - 1.3)}]
        set x2 [expr {max([lindex $xs end] + $r, $xpin + 1.3)}]
        rect metal6 $x1 [expr {$ny - $b}] $x2 [expr {$ny + $b}]
        rect metal5 [expr {$xpin - 1.0}] [expr {$ny - 1.0}] [expr {$xpin + 1.0}] $height
        rect via5 [expr {$xpin - 0.73}] [expr {$ny - 0.5}] [expr {$xpin + 0.73}] [expr {$ny + 0.5}]
        dict set pins $node [list [expr {$xpin - 1.0}] [expr {$height - 2.0}] [expr {$xpin + 1.0}] $height]
    }

    # Plate wires below the array
    set verticals {}
    foreach exit $exits {
        set net [dict get $exit net]
        set x [dict get $exit x]
        lassign [dict get $exit_top [dict get $exit column],[dict get $exit kind]] top w
        set hanging 0
        foreach dx [dict get $devx $net] {
            if {abs($dx - $x) < 0.01} { set hanging 1 }
        }
        if {$hanging} {
            set low [expr {$yland - 0.3}]
        } else {
            set low [expr {$ybus0 + [dict get $bustrack $net] * $bus_pitch - 0.3}]
        }
        rect metal4 [expr {$x - $w / 2.0}] $low [expr {$x + $w / 2.0}] $top
        lappend verticals [list $net $x $low $top $w]
    }
    foreach switch $switches {
        set net [dict get $switch net]
        set x [dict get $switch_at [dict get $switch name]]
        set atexit 0
        foreach exit $exits {
            if {[dict get $exit net] eq $net && abs([dict get $exit x] - $x) < 0.01} { set atexit 1 }
        }
        pad_via3 $x $yland
        if {!$atexit} {
            set top [expr {$ybus0 + [dict get $bustrack $net] * $bus_pitch + 0.3}]
            rect metal4 [expr {$x - 0.3}] [expr {$yland - 0.3}] [expr {$x + 0.3}] $top
            lappend verticals [list $net $x [expr {$yland - 0.3}] $top 0.6]
        }
    }
    for {set i 0} {$i < [llength $verticals]} {incr i} {
        lassign [lindex $verticals $i] na xa a1 a2 wa
        for {set j [expr {$i + 1}]} {$j < [llength $verticals]} {incr j} {
            lassign [lindex $verticals $j] nb xb b1 b2 wb
            if {$na eq $nb} continue
            if {abs($xa - $xb) < ($wa + $wb) / 2.0 + 0.4 && $a1 < $b2 + 0.4 && $b1 < $a2 + 0.4} {
                error "plate wires of $na and $nb meet at x $xa"
            }
        }
    }
    dict for {net t} $bustrack {
        set y [expr {$ybus0 + $t * $bus_pitch}]
        set xs [dict get $devx $net]
        foreach exit $exits {
            if {[dict get $exit net] eq $net} { lappend xs [dict get $exit x] }
        }
        set xs [lsort -real -unique $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $bus_width / 2.0}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $bus_width / 2.0}]
        foreach x $xs { pad_via3 $x $y }
    }

    # Switches: source into the rail, plate contacts up on Metal3 to the landing,
    # gate up to its track in the gate channel
    set xrail1 [expr {[lindex $colx 0]}]
    set xrail2 [expr {[lindex $colx end] + $ringplate}]
    tap_rail p $xrail1 [expr {$ysrail - 0.3}] $xrail2 [expr {$ysrail + 0.3}]
    foreach switch $switches {
        place [dict get $switch cell] [dict get $switch name] [dict get $switch ox] [dict get $switch oy] 0 origin
        lappend drawn [dict get $switch name]
        foreach r [dict get $switch sources] {
            lassign $r a b c d
            set x [expr {($a + $c) / 2.0}]
            rect metal1 [expr {$x - 0.13}] [expr {$ysrail - 0.15}] [expr {$x + 0.13}] $d
        }
        set xs {}
        foreach r [dict get $switch plates] {
            lassign $r a b c d
            set x [expr {($a + $c) / 2.0}]
            set yd [expr {$b - 0.45}]
            rect metal1 [expr {$x - 0.13}] [expr {$yd - 0.15}] [expr {$x + 0.13}] $d
            via_stack $x $yd
            rect metal3 [expr {$x - 0.15}] [expr {$yd - 0.3}] [expr {$x + 0.15}] [expr {$yland + 0.3}]
            lappend xs $x
        }
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$yland - 0.3}] [expr {[lindex $xs end] + 0.15}] [expr {$yland + 0.3}]
        lassign [dict get $switch gate] ga gb gc gd
        set x [expr {($ga + $gc) / 2.0}]
        set gate [lindex [dict get [device [dict get $switch name]] nodes] 1]
        set y [track_at gates $gate $x]
        rect metal1 [expr {$x - 0.13}] $gb [expr {$x + 0.13}] [expr {$y + 0.15}]
        cut via1 $x $y
    }

    # Trim gates: per tier a p-tap rail, NMOS drains' channel, NMOS row, gate channel,
    # p-tap rail, then in the n-well an n-tap rail, gate channel, PMOS row, PMOS drains'
    # channel and n-tap rail. Nets of one bit stay within its group, so every bit uses
    # the same track heights.
    set ytier [expr {$yland + 1.0}]
    set verticals_logic {}
    set tierspan [dict create]
    set inputs {}
    set outputs {}
    set rails {vss {} vdd {}}
    set rangex $xrange
    set rangeys {}
    set tiertop 0
    for {set t 0} {$t < [llength $tiers]} {incr t} {
        set tier [lindex $tiers $t]
        set nrows {}
        set prows {}
        foreach group $tier {
            lappend nrows [lmap name [gate_group $group n] {list $name $name}]
            lappend prows [lmap name [gate_group $group p] {list $name $name}]
        }
        set x1tier [expr {$xgroups + $logic_width}]

        set rail_b [expr {$ytier + 0.3}]
        tap_rail p $xrange [expr {$rail_b - 0.3}] $x1tier [expr {$rail_b + 0.3}]
        dict lappend rails vss $rail_b
        set ynsd [list [expr {$rail_b + 0.8}] [expr {$rail_b + 1.5}] [expr {$rail_b + 2.2}]]
        set y0 [expr {[lindex $ynsd end] + 0.6}]
        lassign [place_groups $nrows $xgroups $y0 top] ngroups ntop
        set yng [list [expr {$ntop + 1.05}] [expr {$ntop + 1.75}] [expr {$ntop + 2.45}]]
        set rail_n [expr {[lindex $yng end] + 0.85}]
        tap_rail p $xrange [expr {$rail_n - 0.3}] $x1tier [expr {$rail_n + 0.3}]
        dict lappend rails vss $rail_n
        set well0 [expr {$rail_n + 1.3}]
        set rail_w [expr {$well0 + 0.9}]
        tap_rail n $xrange [expr {$rail_w - 0.5}] $x1tier [expr {$rail_w + 0.5}]
        dict lappend rails vdd $rail_w
        set ypg [list [expr {$rail_w + 1.0}] [expr {$rail_w + 1.7}] [expr {$rail_w + 2.4}]]
        set y0 [expr {[lindex $ypg end] + 0.85}]
        lassign [place_groups $prows $xgroups $y0 bottom] pgroups ptop
        set ypsd [list [expr {$ptop + 0.6}] [expr {$ptop + 1.3}] [expr {$ptop + 2.0}] [expr {$ptop + 2.7}]]
        set rail_t [expr {[lindex $ypsd end] + 1.0}]
        tap_rail n $xrange [expr {$rail_t - 0.5}] $x1tier [expr {$rail_t + 0.5}]
        dict lappend rails vdd $rail_t
        rect nwell [expr {$xrange - 0.4}] $well0 [expr {$x1tier + 0.4}] [expr {$rail_t + 0.9}]

        # tracks at the same heights for every group of the tier
        set x $xgroups
        foreach group $tier nrow $ngroups prow $pgroups {
            if {$group eq "inv"} {
                track n_sd$t rngb [lindex $ynsd 1]
                track p_sd$t rngb [lindex $ypsd 1]
            } else {
                set k $group
                foreach net [list trb$k on4_$k on1_$k] y $ynsd { track n_sd$t $net $y }
                foreach net [list trim$k trb$k] y [lrange $yng 0 1] { track n_gate$t $net $y }
                foreach net [list trim$k trb$k] y [lrange $ypg 0 1] { track p_gate$t $net $y }
                foreach net [list trb$k on4_$k nor$k on1_$k] y $ypsd { track p_sd$t $net $y }
            }
        }
        track n_gate$t range [lindex $yng 2]
        track p_gate$t range [lindex $ypg 2]
        foreach nrow $ngroups prow $pgroups {
            route_contacts $nrow n_sd$t down [list vss $rail_b]
            route_gates $nrow n_gate$t
            route_gates $prow p_gate$t
            route_contacts $prow p_sd$t up [list vdd $rail_t]
        }

        # Metal3 verticals within each group, in the gaps between its devices; the
        # trim input's left of the group
        set free [list [expr {$rail_b + 0.9}] [expr {$rail_t - 0.9}]]
        foreach group $tier nrow $ngroups {
            set gx0 [dict get [lindex $nrow 0] x0]
            set gaps {}
            for {set i 0} {$i < [llength $nrow] - 1} {incr i} {
                lappend gaps [expr {([dict get [lindex $nrow $i] x1] + [dict get [lindex $nrow [expr {$i + 1}]] x0]) / 2.0}]
            }
            if {$group eq "inv"} {
                set x [expr {[dict get [lindex $nrow 0] x1] + 0.6}]
                set lands [list [list n_sd$t [lindex $ynsd 1]] [list p_sd$t [lindex $ypsd 1]]]
                lappend verticals_logic [list rngb $x $lands]
                lappend outputs [list rngb $x $t]
                continue
            }
            set k $group
            lappend verticals_logic [list trb$k [lindex $gaps 0] [list \
                [list n_sd$t [lindex $ynsd 0]] [list n_gate$t [lindex $yng 1]] \
                [list p_gate$t [lindex $ypg 1]] [list p_sd$t [lindex $ypsd 0]]]]
            lappend verticals_logic [list on4_$k [lindex $gaps 1] [list \
                [list n_sd$t [lindex $ynsd 1]] [list p_sd$t [lindex $ypsd 1]]]]
            lappend verticals_logic [list on1_$k [lindex $gaps 2] [list \
                [list n_sd$t [lindex $ynsd 2]] [list p_sd$t [lindex $ypsd 3]]]]
            set x [expr {$gx0 - 1.2}]
            lappend verticals_logic [list trim$k $x [list \
                [list n_gate$t [lindex $yng 0]] [list p_gate$t [lindex $ypg 0]]]]
            lappend outputs [list on4_$k [lindex $gaps 1] $t] [list on1_$k [lindex $gaps 2] $t]
            lappend inputs [list trim$k $x $t]
        }
        lappend rangeys [list n_gate$t [lindex $yng 2]] [list p_gate$t [lindex $ypg 2]]
        dict set tierspan $t [list $ytier [expr {$rail_t + 0.5}]]
        set ytier [expr {$rail_t + 0.9 + 1.5}]
        set tiertop [expr {$rail_t + 0.9}]
    }
    lappend verticals_logic [list range $rangex $rangeys]
    lappend inputs [list range $rangex [expr {[llength $tiers] - 1}]]
    if {$tiertop > [lindex $rowy end] - 10.0} { error "the trim gates reach the top of the array" }

    # Metal4 leads: each input left to its pin, each output right to its own corridor
    # line, all at heights of their own within their tier
    set leads [dict create]
    foreach t [dict keys $tierspan] {
        lassign [dict get $tierspan $t] ya yb
        set y [expr {$ya + 1.2}]
        foreach entry [concat $inputs $outputs] {
            if {[lindex $entry 2] != $t} continue
            dict set leads [lindex $entry 0] $y
            set y [expr {$y + $lead_pitch}]
            if {$y > $yb - 0.5} { error "tier $t has no room for its leads" }
        }
    }
    foreach vertical $verticals_logic {
        lassign $vertical net x lands
        set ys {}
        if {[dict exists $leads $net]} {
            lappend ys [dict get $leads $net]
            pad_via3 $x [dict get $leads $net]
        }
        foreach land $lands {
            lassign $land channel y
            track_at $channel $net $x
            cut via2 $x $y
            lappend ys $y
        }
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    foreach input $inputs {
        lassign $input net x
        set y [dict get $leads $net]
        rect metal4 0.2 [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        pad_via3 0.5 $y
        dict set pins $net [list 0 [expr {$y - 0.35}] 1.0 [expr {$y + 0.35}]]
    }
    set order [lsort -real -index 1 [lmap output $outputs {list [lindex $output 0] [dict get $leads [lindex $output 0]] [lindex $output 1]}]]
    set i 0
    foreach entry $order {
        lassign $entry net y x
        set xc [expr {$xcorridor + $i * $output_pitch}]
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
        set yt [track_at gates $net $xc]
        rect metal4 [expr {$xc - 0.2}] [expr {$yt - 0.3}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
        pad_via3 $xc $yt
        cut via2 $xc $yt
        incr i
    }
    if {$i > $ncorridor} { error "$i outputs for $ncorridor corridor lines" }

    # Trunks from the top edge: vbn down to its gate track, vdd to the n-tap rails,
    # vss to the p-tap rails, the switch row's rail and the dummy ring
    set xt [dict get $trunkx vbn]
    set yv [track_at gates vbn [expr {$xt + 0.5}]]
    rect metal3 $xt [expr {$yv - 0.3}] [expr {$xt + $trunkw}] $height
    cut via2 [expr {$xt + 0.5}] $yv
    foreach net {vdd vss} {
        set xt [dict get $trunkx $net]
        set ys [dict get $rails $net]
        if {$net eq "vss"} { lappend ys $ysrail }
        rect metal3 $xt [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$xt + $trunkw}] $height
        foreach y $ys {
            set x1 [expr {$y == $ysrail ? $xrail1 : $xrange}]
            rect metal1 [expr {$xt + 0.2}] [expr {$y - 0.3}] [expr {$x1 + 0.1}] [expr {$y + 0.3}]
            via_stack [expr {$xt + 0.5}] $y
        }
    }
    set xt [dict get $trunkx vss]
    set y [expr {[lindex $rowy end] + $ringplate / 2.0}]
    rect metal4 $xt [expr {$y - 2.5}] [expr {$xt + $trunkw}] [expr {$y + 2.5}]
    rect via3 [expr {$xt + 0.2}] [expr {$y - 2.3}] [expr {$xt + $trunkw - 0.2}] [expr {$y + 2.3}]
    rect via4 [expr {$xt + 0.2}] [expr {$y - 2.3}] [expr {$xt + $trunkw - 0.2}] [expr {$y + 2.3}]
    rect metal5 $xt [expr {$y - 2.5}] [expr {$xarray + 0.1}] [expr {$y + 2.5}]
    foreach net {vbn vdd vss} {
        set xt [dict get $trunkx $net]
        dict set pins $net [list $xt [expr {$height - 1.4}] [expr {$xt + $trunkw}] $height]
    }

    draw_tracks

    # every device of the netlist drawn
    foreach name [dict keys $devices] {
        if {[dict get $devices $name model] eq "cap_cmim"} continue
        if {$name ni $drawn} { error "$name is in the netlist but not drawn" }
    }

    # Pins on Metal3, labelled in port order
    set index 1
    foreach net $ports {
        if {![dict exists $pins $net]} { error "port $net has no pin" }
        lassign [dict get $pins $net] x1 y1 x2 y2
        rect metal3 $x1 $y1 $x2 $y2
        if {$net in {xp xn yp yn}} {
            rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
            rect via3 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        }
        box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        label $net c metal3
        port make $index
        incr index
    }

    close_outline $width $height
    select clear
    save capbank_a
    writeall force
    gds write capbank_a.gds

    foreach net $ports {
        lassign [dict get $pins $net] x1 y1 x2 y2
        puts "PORT $net Metal3 [grid $x1] [grid $y1] [grid $x2] [grid $y2]"
    }
    puts "COLUMNS [llength $interior] of $rows rows, [llength $tracks] plate bus tracks"
    puts "SIZE [grid $width] [grid $height]"
} err]} {
    puts stderr "capbank_a: $err"
    puts stderr $errorInfo
    file delete -force capbank_a.gds
}
quit -noprompt
