# gm: the unit transconductor, drawn from the sizes in its LVS netlist

if {[catch {

set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. build netlists gm.lvs.spice]

units microns
snap internal
drc off

# Start from an empty cell, because load would read the last run's gm.mag.
if {[file exists gm.mag]} {
    file delete gm.mag
}
load gm

# geometry helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via_stack {x y} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    cut via2 $x $y
}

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

proc microns {text} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    set scale {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown unit in $text"
    }
    return [expr {$number * [dict get $scale $suffix] * 1e6}]
}

set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set devices [dict create]
set ports {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $words 0] .subckt]} {
        set ports [lrange $words 2 end]
        continue
    }
    if {![string match -nocase {x*} [lindex $words 0]]} continue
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
    error "no .subckt line in $netlist"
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

proc mos_width {size} {
    return [expr {[dict get $size nf] * ([dict get $size l] + 0.38) + 0.30}]
}

# device cells

set cells [dict create]

proc mos_cell {model w l nf side} {
    global cells
    set key [list $model $w $l $nf $side]
    if {![dict exists $cells $key]} {
        set top [expr {$side eq "top"}]
        set params [dict merge [sg13g2::${model}_defaults] [list w $w l $l nf $nf \
            guard 0 topc $top botc [expr {1 - $top}] conn_gates 1 gate_ring 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]]
        dict set cells $key [magic::gencell_makecell sg13g2::$model {*}$params]
    }
    return [dict get $cells $key]
}

proc place {cell name x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    set id [getcell $cell $orient]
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

# A row is a list of {instance template} pairs, centred on the cell.
# Dummies take the size of their template. Source and drain contacts
# alternate along each device, and odd-fingered devices right of the
# centre line are mirrored.
proc place_row {entries y0 side gap} {
    global cx
    set width [expr {-$gap}]
    foreach entry $entries {
        set width [expr {$width + [mos_width [mos_size [lindex $entry 1]]] + $gap}]
    }
    set x [grid [expr {$cx - $width / 2.0}]]
    set row {}
    foreach entry $entries {
        lassign $entry name template
        set size [mos_size $template]
        set nf [dict get $size nf]
        set pitch [expr {[dict get $size l] + 0.38}]
        set x1 [expr {$x + [mos_width $size]}]
        place_mos $name $size $side $x $y0
        set mirrored [expr {($x + $x1) / 2.0 > $cx && $nf % 2 == 1}]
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

# Dummies: one Metal1 plate shorts gate, source and drain
proc dummy_plate {dev} {
    rect metal1 [expr {[dict get $dev x0] + 0.02}] [expr {[dict get $dev y0] + 0.07}] \
        [expr {[dict get $dev x1] - 0.02}] [expr {[dict get $dev y1] + 0.5}]
}

# risers: vertical Metal3, one per net, ending on a port pin where the net has one

array set riser_x {}
array set riser_ys {}
array set riser_pin {}

proc riser {net x {pin ""}} {
    global riser_x riser_ys riser_pin
    set riser_x($net) [grid $x]
    set riser_ys($net) {}
    set riser_pin($net) $pin
}

proc land {net kind y {channel ""}} {
    global riser_x riser_ys
    set x $riser_x($net)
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
    }
    lappend riser_ys($net) $y
}

proc riser_extent {net} {
    global riser_ys riser_pin height
    set ys [lsort -real $riser_ys($net)]
    set y0 [expr {[lindex $ys 0] - 0.25}]
    set y1 [expr {[lindex $ys end] + 0.25}]
    switch $riser_pin($net) {
        bottom {set y0 0}
        top {set y1 $height}
    }
    return [list $y0 $y1]
}

# Risers that overlap in height must sit at least 1 um apart, which also
# keeps the pins clear for the vias landed on them from above.
proc check_risers {} {
    global riser_x
    set nets [lsort [array names riser_x]]
    foreach a $nets {
        foreach b $nets {
            if {[string compare $a $b] >= 0} continue
            lassign [riser_extent $a] a0 a1
            lassign [riser_extent $b] b0 b1
            if {$a1 + 1.0 > $b0 && $b1 + 1.0 > $a0
                    && abs($riser_x($a) - $riser_x($b)) < 1.3} {
                error "risers $a and $b collide"
            }
        }
    }
}

proc draw_risers {} {
    global riser_x riser_pin height pins
    foreach net [array names riser_x] {
        set x $riser_x($net)
        lassign [riser_extent $net] y0 y1
        rect metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
        switch $riser_pin($net) {
            bottom {dict set pins $net [list [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]}
            top {dict set pins $net [list [expr {$x - 0.5}] [expr {$height - 1.0}] \
                [expr {$x + 0.5}] $height]}
        }
    }
}

# rows

set tail_row {{Mt_pa Mt_pa} {Mt_na Mt_na} {Mt_nb Mt_nb} {Mt_pb Mt_pb}}
set input_row {{Mdum_l Min_pa} {Min_pa Min_pa} {Min_na Min_na} {Min_nb Min_nb}
    {Min_pb Min_pb} {Mdum_r Min_pa}}
set ncasc_row {{Mnc_pa Mnc_pa} {Mnc_na Mnc_na} {Mnc_nb Mnc_nb} {Mnc_pb Mnc_pb}}
set pcasc_row {{Mpc_pa Mpc_pa} {Mpc_na Mpc_na} {Mpc_nb Mpc_nb} {Mpc_pb Mpc_pb}}
set load_row {{Mp_pa Mp_pa} {Mpf_pa Mpf_pa} {Mp_na Mp_na} {Mpf_na Mpf_na}
    {Mpf_nb Mpf_nb} {Mp_nb Mp_nb} {Mpf_pb Mpf_pb} {Mp_pb Mp_pb}}
set gap 1.0

proc row_width {entries} {
    global gap
    set width [expr {-$gap}]
    foreach entry $entries {
        set width [expr {$width + [mos_width [mos_size [lindex $entry 1]]] + $gap}]
    }
    return $width
}

proc res_size {name} {
    set params [dict get [device $name] params]
    return [list [expr {round([microns [dict get $params w]] * 100.0) / 100.0}] \
        [expr {round([microns [dict get $params l]] * 100.0) / 100.0}]]
}

lassign [res_size Rs_a] res_w res_l
if {[res_size Rs_b] ne [list $res_w $res_l]} {
    error "Rs_a and Rs_b differ in size"
}
set res_cell [magic::gencell_makecell sg13g2::rppd {*}[dict merge [sg13g2::rppd_defaults] \
    [list w $res_w l $res_l guard 0 bar 0 doports 0]]]
set res_length [expr {$res_l + 0.86}]
set res_pin [expr {$res_length / 2.0 - 0.19}]

# riser columns, as offsets from the centre line
set offset [dict create \
    vbn 0 outn -2.5 outp 2.5 dn -5.0 dp 5.0 un -6.5 up 6.5 \
    sp [expr {-$res_pin}] sn $res_pin \
    inp [expr {-$res_pin - 3.5}] inn [expr {$res_pin + 3.5}] \
    vss [expr {-$res_pin - 11.5}] vbnc [expr {$res_pin + 11.5}] \
    vbpc 10.0 vbp -14.0 vcmfb 14.0 vdd -24.0]
set reach 0
dict for {net x} $offset {
    set reach [expr {max($reach, abs($x))}]
}

# outline

set nmos_half [expr {max([row_width $input_row] / 2.0 + 1.3, $reach + 1.5)}]
set pmos_half [expr {max([row_width $load_row] / 2.0 + 1.0, $reach + 1.5)}]
set width [expr {max([row_width $tail_row] + 2.0, 2.0 * $nmos_half + 2.0, \
    2.0 * $pmos_half + 3.0)}]
set width [expr {ceil($width * 100.0) / 100.0}]
set cx [grid [expr {$width / 2.0}]]

set drawn {}

# tails: drains down to their tracks, sources into the bottom rail

tap_rail p 0.5 0.4 [expr {$width - 0.5}] 1.0
track tail sp 1.5
track tail sn 2.2
set tails [place_row $tail_row 2.8 top $gap]
route_contacts $tails tail down {vss 0.7}
set tail_strap [strap $tails]
set y [dict get [lindex $tails 0] y1]
tap_rail p 0.5 [expr {$y + 1.1}] [expr {$width - 0.5}] [expr {$y + 1.7}]
set rail_tail [expr {$y + 1.4}]

# degeneration: Rs_a above Rs_b, both with their first node on the left

lassign [dict get [device Rs_a] nodes] a_left a_right
lassign [dict get [device Rs_b] nodes] b_left b_right
if {$a_right ne $b_left} {
    error "Rs_a and Rs_b do not meet in one node"
}
set res_x [expr {$cx - $res_length / 2.0}]
set rb [expr {$y + 2.7}]
set ra [expr {$rb + $res_w + 1.0}]
place $res_cell Rs_b $res_x $rb 90
place $res_cell Rs_a $res_x $ra 90
lappend drawn Rs_a Rs_b
set left [expr {$cx - $res_pin}]
set right [expr {$cx + $res_pin}]
set ya [expr {$ra + $res_w / 2.0}]
set yb [expr {$rb + $res_w / 2.0}]
set ymid [expr {($ya + $yb) / 2.0}]
rect metal2 [expr {$right - 0.15}] [expr {$ymid - 0.15}] [expr {$right + 0.15}] $ya
rect metal2 [expr {$left - 0.15}] [expr {$ymid - 0.15}] [expr {$right + 0.15}] [expr {$ymid + 0.15}]
rect metal2 [expr {$left - 0.15}] $yb [expr {$left + 0.15}] [expr {$ymid + 0.15}]

# input pair: dummy, Min_pa, Min_na, Min_nb, Min_pb, dummy

set y [expr {$ra + $res_w + 0.9}]
foreach net {sp sn dn dp} {
    track input $net $y
    set y [expr {$y + 0.7}]
}
set inputs [place_row $input_row [expr {$y - 0.1}] top $gap]
route_contacts $inputs input down
set y [dict get [lindex $inputs 0] y1]
track input_gate inp [expr {$y + 1.05}]
track input_gate inn [expr {$y + 1.75}]
route_gates $inputs input_gate
set rail_input [expr {$y + 2.6}]
tap_rail p [expr {$cx - $nmos_half}] [expr {$rail_input - 0.3}] \
    [expr {$cx + $nmos_half}] [expr {$rail_input + 0.3}]

# Dummies tie to a tap column at each end of the row, which runs up
# into the rail above.
foreach dev [list [lindex $inputs 0] [lindex $inputs end]] {
    dummy_plate $dev
    if {$dev eq [lindex $inputs 0]} {
        set x1 [expr {[dict get $dev x0] - 0.6}]
        set x0 [expr {$x1 - 0.6}]
        set bridge [list $x0 [expr {[dict get $dev x0] + 0.02}]]
    } else {
        set x0 [expr {[dict get $dev x1] + 0.6}]
        set x1 [expr {$x0 + 0.6}]
        set bridge [list [expr {[dict get $dev x1] - 0.02}] $x1]
    }
    tap_rail p $x0 [dict get $dev y0] $x1 [expr {$rail_input + 0.3}]
    rect metal1 [lindex $bridge 0] [expr {[dict get $dev y0] + 0.07}] \
        [lindex $bridge 1] [expr {[dict get $dev y1] + 0.5}]
}

# nmos cascodes

set y [expr {$rail_input + 0.8}]
foreach net {dn dp outn outp} {
    track ncasc $net $y
    set y [expr {$y + 0.7}]
}
set ncascs [place_row $ncasc_row [expr {$y - 0.1}] top $gap]
route_contacts $ncascs ncasc down
set ncasc_strap [strap $ncascs]
set y [dict get [lindex $ncascs 0] y1]
set rail_ncasc [expr {$y + 1.4}]
tap_rail p [expr {$cx - $nmos_half}] [expr {$rail_ncasc - 0.3}] \
    [expr {$cx + $nmos_half}] [expr {$rail_ncasc + 0.3}]

# pmos cascodes: gates down, drains and sources up

set well_y0 [expr {$rail_ncasc + 1.3}]
set rail_well [expr {$well_y0 + 0.9}]
tap_rail n [expr {$cx - $pmos_half}] [expr {$rail_well - 0.5}] \
    [expr {$cx + $pmos_half}] [expr {$rail_well + 0.5}]
set pcascs [place_row $pcasc_row [expr {$rail_well + 1.3}] bottom $gap]
set pcasc_strap [strap $pcascs]
set y [dict get [lindex $pcascs 0] y1]
foreach net {outn outp un up} {
    set y [expr {$y + 0.7}]
    track pcasc $net $y
}
route_contacts $pcascs pcasc up

# loads: Mp and Mpf interleaved, gates down, drains up, sources into the top rail

set y [expr {$y + 0.9}]
track load_gate vbp $y
track load_gate vcmfb [expr {$y + 0.7}]
set loads [place_row $load_row [expr {$y + 1.55}] bottom $gap]
route_gates $loads load_gate
set y 0
foreach dev $loads {
    set y [expr {max($y, [dict get $dev y1])}]
}
track load un [expr {$y + 0.6}]
track load up [expr {$y + 1.3}]
set rail_top [expr {$y + 2.3}]
route_contacts $loads load up [list vdd $rail_top]
tap_rail n [expr {$cx - $pmos_half}] [expr {$rail_top - 0.5}] \
    [expr {$cx + $pmos_half}] [expr {$rail_top + 0.5}]
set well_y1 [expr {$rail_top + 0.9}]
rect nwell [expr {$cx - $pmos_half - 0.4}] $well_y0 [expr {$cx + $pmos_half + 0.4}] $well_y1
set height [grid [expr {$well_y1 + 0.7}]]

# risers

dict for {net x} $offset {
    if {$net in {inp inn vbn vbnc vss}} {
        set pin bottom
    } elseif {$net in {vbp vbpc vcmfb vdd outp outn}} {
        set pin top
    } else {
        set pin ""
    }
    riser $net [expr {$cx + $x}] $pin
}

land sp track 0 tail
land $a_left metal2 $ya
land sp track 0 input
land sn track 0 tail
land $b_right metal2 $yb
land sn track 0 input
land vbn metal1 [expr {([lindex $tail_strap 1] + [lindex $tail_strap 3]) / 2.0}]
foreach net {inp inn} {
    land $net track 0 input_gate
}
foreach net {dn dp} {
    land $net track 0 input
    land $net track 0 ncasc
}
foreach net {outn outp} {
    land $net track 0 ncasc
    land $net track 0 pcasc
}
foreach net {un up} {
    land $net track 0 pcasc
    land $net track 0 load
}
foreach net {vbp vcmfb} {
    land $net track 0 load_gate
}

# Straps of the cascodes reach sideways to their risers.
foreach {net box} [list vbnc $ncasc_strap vbpc $pcasc_strap] {
    lassign $box x0 y0 x1 y1
    set x $riser_x($net)
    rect metal1 [expr {min($x0, $x - 0.3)}] $y0 [expr {max($x1, $x + 0.3)}] $y1
    land $net metal1 [expr {($y0 + $y1) / 2.0}]
}

foreach y [list 0.7 $rail_tail $rail_input $rail_ncasc] {
    land vss metal1 $y
}
foreach y [list $rail_well $rail_top] {
    land vdd metal1 $y
}

foreach name [dict keys $devices] {
    if {$name ni $drawn} {
        error "$name is in the netlist but not drawn"
    }
}

check_risers
draw_tracks
set pins [dict create]
draw_risers

# pins, in port order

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

select top cell
set bbox [box values]
if {[lindex $bbox 0] < -0.001 || [lindex $bbox 1] < -0.001
        || [lindex $bbox 2] > $width + 0.001 || [lindex $bbox 3] > $height + 0.001} {
    error "drawing leaves the outline: $bbox"
}
property FIXED_BBOX "0 0 [grid $width] [grid $height]"

foreach port $ports {
    puts "PORT $port metal3 [join [lmap v [dict get $pins $port] {grid $v}]]"
}
puts "SIZE [grid $width] [grid $height]"

writeall force gm $res_cell {*}[dict values $cells]
gds write gm.gds

} err]} {
    puts stderr "gm: $err"
    puts stderr $::errorInfo
    quit -noprompt
}
quit -noprompt
