# Primitives shared by the layout scripts, sourced before any drawing

# geometry, in um on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# vias

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 up to Metal3: Via1 and Via2 with a Metal2 landing between them
proc via_stack {x y} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    cut via2 $x $y
}

# Via3 with its Metal3 and Metal4 pads
proc pad_via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut via3 $x $y
}

# vias drawn by the kit's own procedures, centred at x y

proc centred {x y hw hh} {
    box [grid [expr {$x - $hw}]]um [grid [expr {$y - $hh}]]um \
        [grid [expr {$x + $hw}]]um [grid [expr {$y + $hh}]]um
}

# The kit's procedures read the box in internal units.
proc via {level x y {dir horz}} {
    if {$level == 5} { centred $x $y 0.31 0.31 } else { centred $x $y 0.1 0.1 }
    units internal
    if {$level == 1} { sg13g2::via1_draw $dir } else { sg13g2::via${level}_draw }
    units microns
}
proc via1 {x y {dir horz}} { via 1 $x $y $dir }
proc via2 {x y} { via 2 $x $y }
proc via3 {x y} { via 3 $x $y }
proc via4 {x y} { via 4 $x $y }
proc via5 {x y} { via 5 $x $y }

# Substrate (p) or n-well (n) tie: diffusion and Metal1 fill the box, contacts inside
proc tap_rail {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        lassign {psd psc} diffusion contact
    } else {
        lassign {nsd nsc} diffusion contact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# netlist

proc si_value {text} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown unit in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# A length in um, rounded to step um where a step is given
proc microns {text {step 0}} {
    set value [expr {[si_value $text] * 1e6}]
    if {$step > 0} {
        set value [expr {double(round($value / $step)) / round(1.0 / $step)}]
    }
    return $value
}

# Reads the instances of one subcircuit (the first when none is named) into
# the globals devices (name -> model, nodes, params) and ports.
proc read_netlist {path {cell ""}} {
    global devices ports
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set devices [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {!$inside && [llength $ports] == 0 && ($cell eq "" || [lindex $words 1] eq $cell)} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match {x*} $first]} continue
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices [string range [lindex $words 0] 1 end] [dict create \
            model [lindex $nodes end] nodes [lrange $nodes 0 end-1] params $params]
    }
    if {[llength $ports] == 0} {
        error "no .subckt $cell in $path"
    }
}

proc device {name} {
    global devices
    if {![dict exists $devices $name]} {
        error "$name is not in the netlist"
    }
    return [dict get $devices $name]
}

# Finger widths are rounded to 10 nm so that the generator keeps every
# edge on the 5 nm grid. The error stays far below the 1% LVS tolerance.
proc mos_size {name} {
    set dev [device $name]
    set params [dict get $dev params]
    set nf 1
    if {[dict exists $params ng]} {
        set nf [dict get $params ng]
    }
    if {[dict exists $params m] && [dict get $params m] != 1} {
        error "$name: only m=1 is drawn"
    }
    set w [expr {round([microns [dict get $params w]] / $nf * 100.0) / 100.0}]
    set l [expr {round([microns [dict get $params l]] * 100.0) / 100.0}]
    lassign [dict get $dev nodes] drain gate source
    return [dict create model [dict get $dev model] w $w l $l nf $nf \
        drain $drain gate $gate source $source]
}

# Width of the generated device's diffusion
proc mos_width {size} {
    return [expr {[dict get $size nf] * ([dict get $size l] + 0.38) + 0.30}]
}

proc res_size {name} {
    set params [dict get [device $name] params]
    return [list [expr {round([microns [dict get $params w]] * 100.0) / 100.0}] \
        [expr {round([microns [dict get $params l]] * 100.0) / 100.0}]]
}

# device cells

set mos_cells [dict create]

# A bare device with its gate contacts above (top) or below (bottom) the
# diffusion, one generated cell for every size
proc mos_cell {model w l nf side} {
    global mos_cells
    set key [list $model $w $l $nf $side]
    if {![dict exists $mos_cells $key]} {
        set top [expr {$side eq "top"}]
        set params [dict merge [sg13g2::${model}_defaults] [list w $w l $l nf $nf \
            guard 0 topc $top botc [expr {1 - $top}] conn_gates 1 gate_ring 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]]
        dict set mos_cells $key [magic::gencell_makecell sg13g2::$model {*}$params]
    }
    return [dict get $mos_cells $key]
}

# Places an instance with its bounding box's lower-left corner at x y, or with
# its own origin there (anchor origin), and returns the placed bounding box.
proc place {cell name x y {orient 0} {anchor corner}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$anchor eq "origin"} {
        set id [getcell $cell $orient child 0 0]
    } else {
        set id [getcell $cell $orient]
    }
    select cell $id
    identify $name
    set bbox [box values]
    select clear
    return $bbox
}

# The generator centres the device on its poly extents, so the instance
# is placed from where its diffusion should be. The PMOS bounding box
# includes the well, 0.31 um around the diffusion.
proc place_mos {name size side x0 y0} {
    set model [dict get $size model]
    set w [dict get $size w]
    set cell [mos_cell $model $w [dict get $size l] [dict get $size nf] $side]
    set well [expr {$model eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set extension [expr {max($well, 0.18)}]
    if {$side eq "top"} {
        lassign [list $extension 0.37] below above
    } else {
        lassign [list 0.37 $extension] below above
    }
    set bbox [place $cell $name [expr {$x0 - $well}] [expr {$y0 - $below}]]
    set expect [list [expr {$x0 - $well}] [expr {$y0 - $below}] \
        [expr {$x0 + [mos_width $size] + $well}] [expr {$y0 + $w + $above}]]
    foreach got $bbox want $expect {
        if {abs($got - $want) > 0.003} {
            error "$name: generated box $bbox, expected $expect"
        }
    }
}

# Paint of a saved cell, in um about its origin
proc read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {
        set scale [expr {0.01 * $num / $den}]
    }
    set shapes [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $shapes
}

# Touching rectangles grouped, as bounding boxes sorted by x
proc clusters {rects} {
    set groups {}
    foreach r [lsort -real -index 0 $rects] {
        set placed 0
        for {set i 0} {$i < [llength $groups]} {incr i} {
            lassign [lindex $groups $i] a b c d
            lassign $r p q s t
            if {$p <= $c && $s >= $a && $q <= $d && $t >= $b} {
                lset groups $i [bounds [list [lindex $groups $i] $r]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend groups $r }
    }
    return [lsort -real -index 0 $groups]
}

# A device with its own guard ring, centred at x y, from the generator with
# Via1 on its strips and gate contacts. Returns its strips (Via1 columns
# through the diffusion), top and bottom gate contacts and the right, top and
# bottom sides of its ring, in the top cell's um.
proc place_guarded_mos {name x y {options {}}} {
    set dev [device $name]
    set model [dict get $dev model]
    set params [dict get $dev params]
    set fingers [expr {int([dict get $params ng])}]
    set p [sg13g2::${model}_defaults]
    dict set p w [expr {round([microns [dict get $params w]] / $fingers * 1000) / 1000.0}]
    dict set p l [microns [dict get $params l] 0.001]
    dict set p nf $fingers
    dict set p guard 1
    set p [dict merge $p $options]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name {*}$p
    select cell $name
    set cell [instance list celldef]
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]]um [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    writeall force $cell
    set shapes [read_mag $cell.mag]

    set strips {}
    set gtop {}
    set gbot {}
    foreach r [clusters [dict get $shapes via1]] {
        lassign $r a b c d
        if {$b < 0 && $d > 0} {
            lappend strips [shift $r $x $y]
        } elseif {$b > 0} {
            lappend gtop $r
        } else {
            lappend gbot $r
        }
    }
    set tapkind [expr {[dict exists $shapes psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    set ring [dict get $shapes $tapkind]
    set right [lindex [lsort -real -index 0 $ring] end]
    set top [lindex [lsort -real -index 1 $ring] end]
    set bottom [lindex [lsort -real -index 1 $ring] 0]
    return [dict create strips $strips \
        gtop [shift [bounds $gtop] $x $y] gbot [shift [bounds $gbot] $x $y] \
        right [shift $right $x $y] top [shift $top $x $y] bottom [shift $bottom $x $y]]
}

# Bounding box of one layer inside a generated cell, in the cell's own coordinates
proc layer_bbox {cell type} {
    load $cell
    select top cell
    select clear
    select area $type
    set bbox [select bbox]
    select clear
    return $bbox
}

# rows

# Size of a row entry {instance template ?fingers?}: the template's, with the
# finger count of a dummy where the entry gives one
proc entry_size {entry} {
    set size [mos_size [lindex $entry 1]]
    if {[llength $entry] > 2} {
        dict set size nf [lindex $entry 2]
    }
    return $size
}

proc row_width {entries gap} {
    set width [expr {-$gap}]
    foreach entry $entries {
        set width [expr {$width + [mos_width [entry_size $entry]] + $gap}]
    }
    return $width
}

# A row is a list of entries centred on x = centre. An instance named after
# its template is that device, any other a dummy of the template's size.
# Source and drain contacts alternate along each device, and odd-fingered
# devices right of the centre line are mirrored.
proc place_row {entries centre y0 side gap} {
    set x [grid [expr {$centre - [row_width $entries $gap] / 2.0}]]
    set row {}
    foreach entry $entries {
        lassign $entry name template
        set size [entry_size $entry]
        set nf [dict get $size nf]
        set pitch [expr {[dict get $size l] + 0.38}]
        set x1 [expr {$x + [mos_width $size]}]
        place_mos $name $size $side $x $y0
        set mirrored [expr {($x + $x1) / 2.0 > $centre && $nf % 2 == 1}]
        set contacts {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {($i + $mirrored) % 2 == 0} {
                set net [dict get $size drain]
            } else {
                set net [dict get $size source]
            }
            lappend contacts [list [expr {$x + 0.15 + $i * $pitch}] $net]
        }
        if {$name eq $template} {
            lappend ::drawn $name
        }
        lappend row [dict create name $name x0 $x x1 $x1 y0 $y0 \
            y1 [expr {$y0 + [dict get $size w]}] side $side \
            gate [dict get $size gate] contacts $contacts \
            dummy [expr {$name ne $template}]]
        set x [expr {$x1 + $gap}]
    }
    return $row
}

# Dummies: one Metal1 plate shorts gate, source and drain
proc dummy_plate {dev} {
    if {[dict get $dev side] eq "top"} {
        set y0 [expr {[dict get $dev y0] + 0.07}]
        set y1 [expr {[dict get $dev y1] + 0.5}]
    } else {
        set y0 [expr {[dict get $dev y0] - 0.5}]
        set y1 [expr {[dict get $dev y1] - 0.07}]
    }
    rect metal1 [expr {[dict get $dev x0] + 0.02}] $y0 [expr {[dict get $dev x1] - 0.02}] $y1
    return [list $y0 $y1]
}

# A dummy at the left or right end of its row, tied through its plate to a
# tap column beside it that runs to the rail edge at height y
proc tie_dummy {dev kind end y {width 0.6}} {
    lassign [dummy_plate $dev] y0 y1
    if {$end eq "left"} {
        set x1 [expr {[dict get $dev x0] - 0.6}]
        set x0 [expr {$x1 - $width}]
        set bridge [list $x0 [expr {[dict get $dev x0] + 0.02}]]
    } else {
        set x0 [expr {[dict get $dev x1] + 0.6}]
        set x1 [expr {$x0 + $width}]
        set bridge [list [expr {[dict get $dev x1] - 0.02}] $x1]
    }
    tap_rail $kind $x0 [expr {min([dict get $dev y0], $y)}] $x1 [expr {max([dict get $dev y1], $y)}]
    rect metal1 [lindex $bridge 0] $y0 [lindex $bridge 1] $y1
}

# Dummies at both ends of a row tie to taps reaching the rail edge at y. N-well
# taps are 1 um wide, as the kit's ntap1 must be (NBL.a).
proc tie_ends {row kind y} {
    set width [expr {$kind eq "n" ? 1.0 : 0.6}]
    if {[dict get [lindex $row 0] dummy]} {
        tie_dummy [lindex $row 0] $kind left $y $width
    }
    if {[dict get [lindex $row end] dummy]} {
        tie_dummy [lindex $row end] $kind right $y $width
    }
}

# Metal1 strap over the gate contacts of the given devices
proc strap {devs} {
    set x0 [expr {[dict get [lindex $devs 0] x0] + 0.02}]
    set x1 [expr {[dict get [lindex $devs end] x1] - 0.02}]
    set dev [lindex $devs 0]
    if {[dict get $dev side] eq "top"} {
        set y1 [dict get $dev y1]
        foreach other $devs {
            if {[dict get $other y1] != $y1} {
                error "[dict get $other name]: a shared strap needs equal widths"
            }
        }
        set box [list $x0 [expr {$y1 + 0.14}] $x1 [expr {$y1 + 0.5}]]
    } else {
        set y0 [dict get $dev y0]
        set box [list $x0 [expr {$y0 - 0.5}] $x1 [expr {$y0 - 0.14}]]
    }
    rect metal1 {*}$box
    return $box
}

# channels: horizontal Metal2 tracks, one per net

array set track_y {}
array set track_xs {}

proc track {channel net y} {
    global track_y track_xs
    set track_y($channel,$net) $y
    set track_xs($channel,$net) {}
}

proc track_at {channel net x} {
    global track_y track_xs
    if {![info exists track_y($channel,$net)]} {
        error "no track for $net in the $channel channel"
    }
    lappend track_xs($channel,$net) $x
    return $track_y($channel,$net)
}

proc draw_tracks {} {
    global track_y track_xs
    foreach key [array names track_y] {
        set xs [lsort -real $track_xs($key)]
        if {[llength $xs] == 0} continue
        set y $track_y($key)
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# Source and drain contacts leave the row on Metal1 stubs, down or up,
# and land on their net's track with a via, or run straight into a rail.
proc route_contacts {row channel direction {rails {}}} {
    foreach dev $row {
        if {[dict get $dev dummy]} continue
        foreach contact [dict get $dev contacts] {
            lassign $contact x net
            if {[dict exists $rails $net]} {
                set end [dict get $rails $net]
            } else {
                set end [track_at $channel $net $x]
                cut via1 $x $end
            }
            if {$direction eq "down"} {
                rect metal1 [expr {$x - 0.13}] [expr {$end - 0.15}] \
                    [expr {$x + 0.13}] [expr {[dict get $dev y0] + 0.3}]
            } else {
                rect metal1 [expr {$x - 0.13}] [expr {[dict get $dev y1] - 0.3}] \
                    [expr {$x + 0.13}] [expr {$end + 0.15}]
            }
        }
    }
}

proc route_gates {row channel} {
    foreach dev $row {
        if {[dict get $dev dummy]} continue
        lassign [strap [list $dev]] x0 y0 x1 y1
        set x [expr {([dict get $dev x0] + [dict get $dev x1]) / 2.0}]
        set y [track_at $channel [dict get $dev gate] $x]
        cut via1 $x $y
        if {[dict get $dev side] eq "top"} {
            rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + 0.15}]
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $y1
        }
    }
}

# risers: vertical Metal3, one per net, ending on a port pin at the bottom
# or top edge (0 or the global height) where the net has one

array set riser_column {}
array set riser_landings {}
array set riser_edge {}

proc riser {net x {pin ""}} {
    global riser_column riser_landings riser_edge
    set riser_column($net) [grid $x]
    set riser_landings($net) {}
    set riser_edge($net) $pin
}

proc land {net kind y {channel ""}} {
    global riser_column riser_landings
    set x $riser_column($net)
    switch $kind {
        track {
            set y [track_at $channel $net $x]
            cut via2 $x $y
        }
        metal1 {
            via_stack $x $y
        }
        metal2 {
            rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
            cut via2 $x $y
        }
        metal4 {
            pad_via3 $x $y
        }
    }
    lappend riser_landings($net) $y
}

proc riser_extent {net} {
    global riser_landings riser_edge height
    set ys [lsort -real $riser_landings($net)]
    set y0 [expr {[lindex $ys 0] - 0.25}]
    set y1 [expr {[lindex $ys end] + 0.25}]
    switch $riser_edge($net) {
        bottom {set y0 0}
        top {set y1 $height}
    }
    return [list $y0 $y1]
}

# Risers that overlap in height must sit at least 1 um apart, which also
# keeps the pins clear for the vias landed on them from above.
proc check_risers {} {
    global riser_column
    set nets [lsort [array names riser_column]]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0} continue
            lassign [riser_extent $a] a0 a1
            lassign [riser_extent $b] b0 b1
            if {$a1 + 1.0 > $b0 && $b1 + 1.0 > $a0
                    && abs($riser_column($a) - $riser_column($b)) < 1.3} {
                error "risers $a and $b collide"
            }
        }
    }
}

# Draws the risers and records their pins in the global dict pins
proc draw_risers {} {
    global riser_column riser_edge height pins
    foreach net [array names riser_column] {
        set x $riser_column($net)
        lassign [riser_extent $net] y0 y1
        rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        switch $riser_edge($net) {
            bottom {dict set pins $net [list [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]}
            top {dict set pins $net [list [expr {$x - 0.5}] [expr {$height - 1.0}] \
                [expr {$x + 0.5}] $height]}
        }
    }
}

# Checks that the drawing stays inside 0 0 WIDTH HEIGHT and fixes that outline
proc close_outline {width height} {
    select top cell
    set bbox [box values]
    if {[lindex $bbox 0] < -0.001 || [lindex $bbox 1] < -0.001
            || [lindex $bbox 2] > $width + 0.001 || [lindex $bbox 3] > $height + 0.001} {
        error "drawing leaves the outline: $bbox"
    }
    property FIXED_BBOX "0 0 [grid $width] [grid $height]"
}

# Ends a row-built cell: every netlist device drawn, the tracks and risers,
# a pin on each port in port order, the drawing inside its outline, and the
# PORT and SIZE lines that the cell's LVS and extraction read
proc finish_row_cell {} {
    global devices drawn ports pins width height
    foreach name [dict keys $devices] {
        if {$name ni $drawn} {
            error "$name is in the netlist but not drawn"
        }
    }

    check_risers
    draw_tracks
    set pins [dict create]
    draw_risers

    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "port $port has no pin"
        }
        lassign [dict get $pins $port] x0 y0 x1 y1
        rect metal3 $x0 $y0 $x1 $y1
        box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
        label $port c metal3
        port make
    }

    close_outline $width $height

    foreach port $ports {
        puts "PORT $port metal3 [join [lmap v [dict get $pins $port] {grid $v}]]"
    }
    puts "SIZE [grid $width] [grid $height]"
}
