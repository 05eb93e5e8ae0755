# biquad_a: four gm, three cmfb and capbank_a, wired through two Metal3 channels

if {[catch {

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set netlist [file join $here .. build netlists biquad_a.lvs.spice]

units microns
snap internal
drc off

# leaf cells: outline and pins, read from the cells themselves

proc leaf {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set pins [dict create]
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        dict set pins $name [box values]
        set index [port $index next]
    }
    return [dict create bbox [list $x1 $y1 $x2 $y2] width [expr {$x2 - $x1}] \
        height [expr {$y2 - $y1}] pins $pins]
}

set cells [dict create]
foreach cell {gm cmfb capbank_a} {
    dict set cells $cell [leaf $cell]
}

set outline_right 0.0

# Start from an empty cell, because load would read the last run's biquad_a.mag.
if {[file exists biquad_a.mag]} {
    file delete biquad_a.mag
}
load biquad_a

# Each placed instance keeps its pins in top-cell coordinates: pins(INSTANCE,PORT)
# is {x1 y1 x2 y2}. The outline's lower-left corner goes to x y, and flip mirrors
# the cell about a horizontal line. The transform is taken from where Magic put
# the outline, so the cell's own origin does not matter.
proc place_leaf {cell instance x y {flip 0}} {
    global cells pins leaf_of outline_right
    lassign [dict get $cells $cell bbox] lx1 ly1 lx2 ly2
    lassign [place $cell $instance [expr {$x - $lx1}] [expr {$y - $ly1}] \
        [expr {$flip ? "v" : "0"}]] bx1 by1 bx2 by2
    if {abs(($bx2 - $bx1) - ($lx2 - $lx1)) > 0.003 || abs(($by2 - $by1) - ($ly2 - $ly1)) > 0.003} {
        error "$instance: outline $bx1 $by1 $bx2 $by2 does not match the cell's $lx1 $ly1 $lx2 $ly2"
    }
    set leaf_of($instance) $cell
    set outline_right [expr {max($outline_right, $bx2)}]
    set dx [expr {$bx1 - $lx1}]
    dict for {name box} [dict get $cells $cell pins] {
        lassign $box x1 y1 x2 y2
        if {$flip} {
            set mirror [expr {$by2 + $ly1}]
            lassign [list [expr {$mirror - $y2}] [expr {$mirror - $y1}]] y1 y2
        } else {
            set dy [expr {$by1 - $ly1}]
            lassign [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]] y1 y2
        }
        set pins($instance,$name) [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# floorplan: bank at the bottom, channel 1, four gm, channel 2, three flipped cmfb.
# A unit's own cmfb sits above its gm with the vcmfb pins in line; the shared cmfb sits
# above the pair of gm that it drives, its vcmfb pin halfway between theirs.

set track_pitch 2.5
set track_width 1.0
set channel_margin 3.0
set margin 20.0
set unit_gap 16.0
set node_width 0.6

set gm_width [dict get $cells gm width]
set gm_height [dict get $cells gm height]
set bank_height [dict get $cells capbank_a height]
lassign [dict get $cells gm pins vcmfb] gx1 - gx2 -
lassign [dict get $cells cmfb pins vcmfb] cx1 - cx2 -
set cmfb_offset [expr {($gx1 + $gx2) / 2.0 - ($cx1 + $cx2) / 2.0}]

# Channel 1 holds the bank's and the gm inputs' nets, channel 2 the gm outputs'
# and the cmfb's. Within a channel, nets of the lower cells only sit low, nets of
# the upper cells only sit high, and shared nets between them, so that no pin
# stub crosses another stub's track span.
# A - leaves a track empty, so that the filter nodes sit two pitches apart. The
# halves are mirrored about the channel centre (xp yp | yn xn), each with a gap to
# the supply beside it, so that both sides of a node see the same neighbours.
set channel1 {vdd vss - xp - yp - yn - xn - vbn inp inn vbnc}
set channel2 {vbp vbpc vcmfby vdd - xp - yp - yn - xn - vss vbn vcm}

set channel1_y [expr {$bank_height + $channel_margin}]
set gm_y [expr {$channel1_y + [llength $channel1] * $track_pitch + $channel_margin}]
set channel2_y [expr {$gm_y + $gm_height + $channel_margin}]
set cmfb_y [expr {$channel2_y + [llength $channel2] * $track_pitch + $channel_margin}]

foreach channel {1 2} base [list $channel1_y $channel2_y] nets [list $channel1 $channel2] {
    set index 0
    foreach net $nets {
        if {$net ne "-"} { set track($channel,$net) [expr {$base + ($index + 0.5) * $track_pitch}] }
        incr index
    }
}

# unit order and connections: name, input pair, output pair (outp first), and the
# vcmfb net, "" where the unit has its own cmfb. g2 and gq share the y node's cmfb,
# so they sit side by side with the y risers in the gap between them.
set units {
    g1 {inp inn} {xp xn} ""
    g2 {xp xn} {yp yn} vcmfby
    gq {yp yn} {yn yp} vcmfby
    g3 {yp yn} {xn xp} ""
}

# shared cmfb: instance, sensed pair (outp first), vcmfb net
set shared {xcy {yp yn} vcmfby}

set index 0
foreach {unit inputs outputs vcmfb} $units {
    set x [expr {$margin + $index * ($gm_width + $unit_gap)}]
    if {$vcmfb eq ""} {
        place_leaf gm x${unit}_gm $x $gm_y
        place_leaf cmfb x${unit}_cmfb [expr {$x + $cmfb_offset}] $cmfb_y 1
    } else {
        place_leaf gm x$unit $x $gm_y
        dict lappend driven $vcmfb $index
    }
    incr index
}
foreach {instance sensed net} $shared {
    set indices [dict get $driven $net]
    if {[llength $indices] != 2 || abs([lindex $indices 1] - [lindex $indices 0]) != 1} {
        error "$net must drive two neighbouring gm, not units $indices"
    }
    set x [expr {$margin + ([lindex $indices 0] + [lindex $indices 1]) / 2.0 * ($gm_width + $unit_gap)}]
    place_leaf cmfb $instance [expr {$x + $cmfb_offset}] $cmfb_y 1
}
# The bank sits clear of the supply risers at the left edge, with its trim and range
# pins on its left side, which Metal3 lines carry to the outline. It moves right from
# there until none of its channel 1 pins lies within 1.5 um of a gm pin or a riser of
# channel 1, since the middle of the bank, where its node pins are, moves with every
# change of its columns.
set taken {}
set index 0
foreach {unit inputs outputs vcmfb} $units {
    set x [expr {$margin + $index * ($gm_width + $unit_gap)}]
    foreach port {inp inn vbn vbnc vss} {
        lassign [dict get $cells gm pins $port] x1 - x2 -
        lappend taken [expr {$x + ($x1 + $x2) / 2.0 - [lindex [dict get $cells gm bbox] 0]}]
    }
    incr index
}
foreach gap {1 2} {
    set gap_x [expr {$margin + $gap * ($gm_width + $unit_gap) - $unit_gap / 2.0}]
    lappend taken [expr {$gap_x - $track_pitch}] [expr {$gap_x + $track_pitch}]
}
set bank_pins {}
foreach port {xp xn yp yn vbn vdd vss} {
    lassign [dict get $cells capbank_a pins $port] x1 - x2 -
    lappend bank_pins [expr {($x1 + $x2) / 2.0 - [lindex [dict get $cells capbank_a bbox] 0]}]
}
set bank_x 10.0
while 1 {
    set clear 1
    foreach bx $bank_pins {
        foreach tx $taken {
            if {abs($bank_x + $bx - $tx) < 1.5} { set clear 0 }
        }
    }
    if {$clear} break
    set bank_x [expr {$bank_x + 0.5}]
    if {$bank_x > 60.0} { error "no place for the bank clear of the gm pins" }
}
place_leaf capbank_a xbank $bank_x 0

# connections: every pin lands on its net's track in the channel it faces

set stubs {}
proc connect {instance port channel net} {
    global pins track stubs
    lassign $pins($instance,$port) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lappend stubs [list $net $x $y $track($channel,$net) $instance.$port]
}

proc connect_cmfb {cmfb sensed} {
    connect $cmfb outp 2 [lindex $sensed 0]
    connect $cmfb outn 2 [lindex $sensed 1]
    foreach port {vcm vdd vbn vss} { connect $cmfb $port 2 $port }
}

foreach {unit inputs outputs vcmfb} $units {
    lassign $inputs in_p in_n
    lassign $outputs out_p out_n
    set gm [expr {$vcmfb eq "" ? "x${unit}_gm" : "x$unit"}]
    connect $gm inp 1 $in_p
    connect $gm inn 1 $in_n
    foreach port {vbn vbnc vss} { connect $gm $port 1 $port }
    connect $gm outp 2 $out_p
    connect $gm outn 2 $out_n
    foreach port {vdd vbp vbpc} { connect $gm $port 2 $port }
    if {$vcmfb eq ""} {
        connect_cmfb x${unit}_cmfb $outputs
    } else {
        connect $gm vcmfb 2 $vcmfb
    }
}
foreach {instance sensed net} $shared {
    connect_cmfb $instance $sensed
    connect $instance vcmfb 2 $net
}
foreach port {xp xn yp yn vbn vdd vss} { connect xbank $port 1 $port }

# supplies and vbn in both channels are joined at the left edge, the filter nodes
# in the gap between the units that they join, so that their tracks stay short
set risers {vss vdd vbn}
set riser_x 1.0
foreach net $risers {
    lappend stubs [list $net $riser_x $track(1,$net) $track(2,$net) riser]
    set riser_x [expr {$riser_x + $track_pitch}]
}
if {$riser_x > $margin - 1.0} { error "risers reach the gm row" }
foreach {gap nets} {1 {xp xn} 2 {yp yn}} {
    set gap_x [expr {$margin + $gap * ($gm_width + $unit_gap) - $unit_gap / 2.0}]
    set offset [expr {-$track_pitch * ([llength $nets] - 1)}]
    foreach net $nets {
        lappend stubs [list $net [expr {$gap_x + $offset}] $track(1,$net) $track(2,$net) riser]
        set offset [expr {$offset + 2 * $track_pitch}]
    }
}

# No two Metal4 stubs may come within 1.2 um of each other where their spans meet.
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net_a xa ya1 ya2 name_a
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] net_b xb yb1 yb2 name_b
        if {abs($xa - $xb) >= 1.2} { continue }
        if {min(max($ya1, $ya2), max($yb1, $yb2)) < max(min($ya1, $ya2), min($yb1, $yb2)) - 0.5} {
            continue
        }
        if {$net_a ne $net_b} { error "stubs of $name_a ($net_a) and $name_b ($net_b) collide at x $xa" }
    }
}

# stubs and vias. The cmfb's outp and outn pins already carry the via stack up to
# its MIM top plates, so a second Via3 there would break the via spacing; the stub
# lands on that stack's Metal4 instead.
set stacked {cmfb.outp cmfb.outn}
foreach stub $stubs {
    lassign $stub net x y1 y2 name
    lassign [split $name .] instance port
    rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    if {![info exists leaf_of($instance)] || "$leaf_of($instance).$port" ni $stacked} { pad_via3 $x $y1 }
    pad_via3 $x $y2
}

# the vcmfb line of a unit with its own cmfb runs straight up from the gm to the cmfb
foreach {unit inputs outputs vcmfb} $units {
    if {$vcmfb ne ""} continue
    lassign $pins(x${unit}_gm,vcmfb) - - - top
    lassign $pins(x${unit}_cmfb,vcmfb) x1 bottom x2 -
    set x [expr {($x1 + $x2) / 2.0}]
    foreach stub $stubs {
        lassign $stub net sx sy1 sy2
        if {abs($sx - $x) < 1.2 && max($sy1, $sy2) > $top - 1.0 && min($sy1, $sy2) < $bottom + 1.0} {
            error "vcmfb of $unit meets the $net stub at x $sx"
        }
    }
    rect metal4 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] [expr {$bottom + 0.6}]
    pad_via3 $x [expr {$top - 0.5}]
    pad_via3 $x [expr {$bottom + 0.5}]
}

# Ports leave on channel 1 where they have a track there, on channel 2 otherwise. The
# y outputs run right to the outline past g3, every other port left, and the bank's
# range and trim pins keep their own lines at the bank's height.
set right_ports {yp yn}
set edge_pins [dict create]
foreach port {range trim6 trim5 trim4 trim3 trim2 trim1 trim0} {
    lassign $pins(xbank,$port) x1 y1 x2 y2
    rect metal3 0 $y1 $x2 $y2
    dict set edge_pins $port [list 0 $y1 0.8 $y2]
}

set ports {}
set handle [open $netlist]
foreach line [split [read $handle] \n] {
    if {[regexp {^\.subckt\s+biquad_a\s+(.*)$} $line -> list]} { set ports $list }
}
close $handle
if {[llength $ports] == 0} { error "no .subckt biquad_a in $netlist" }

set port_track [dict create]
foreach port $ports {
    if {[dict exists $edge_pins $port]} continue
    set channel [expr {[info exists track(1,$port)] ? 1 : 2}]
    if {![info exists track($channel,$port)]} { error "port $port has no track" }
    dict set port_track $channel,$port [expr {$port in $right_ports ? "right" : "left"}]
}

# tracks, each from its first to its last stub, or on to the outline for a port
foreach key [array names track] {
    lassign [split $key ,] channel net
    set y $track($key)
    set xs {}
    foreach stub $stubs {
        lassign $stub stub_net x y1 y2
        if {$stub_net eq $net && (abs($y1 - $y) < 0.01 || abs($y2 - $y) < 0.01)} { lappend xs $x }
    }
    if {[llength $xs] == 0} { error "track $net in channel $channel has no stub" }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    if {$net in $risers} { set x1 [expr {min($x1, $margin - 1.5)}] }
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    if {[dict exists $port_track $key]} {
        if {[dict get $port_track $key] eq "left"} {
            set x1 0.0
            dict set edge_pins $net [list 0.0 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]]
        } else {
            set x2 $outline_right
            dict set edge_pins $net [list [expr {$x2 - 0.8}] [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]]
        }
    }
    set half [expr {($net in {xp xn yp yn} ? $node_width : $track_width) / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# pins on the outline, in the schematic's port order

foreach port $ports {
    lassign [dict get $edge_pins $port] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $port c metal3
    port make
    puts "PORT $port metal3 [grid $x1] [grid $y1] [grid $x2] [grid $y2]"
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "SIZE [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]]"

save biquad_a
gds write biquad_a.gds

} err]} {
    puts stderr "biquad_a: $err"
    puts stderr $::errorInfo
    file delete -force biquad_a.gds
    quit -noprompt
}
quit -noprompt
