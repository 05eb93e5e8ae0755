# bias: reference mirrors, gate-line generators, enable clamps and the vcm replica

if {[catch {

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
read_netlist [file join $here .. build netlists bias.lvs.spice] bias

units microns
snap internal
drc off

# Start from an empty cell, because load would read the last run's bias.mag.
if {[file exists bias.mag]} {
    file delete bias.mag
}
load bias

# rows and groups, bottom to top

set sink_row {{Mdn_l Mnr_a 1} {Mnr_a Mnr_a} {Mn1_a Mn1_a} {Mn2 Mn2} {Mn3 Mn3} {Mn1_b Mn1_b}
    {Mnr_b Mnr_b} {Mdn_r Mnr_a 1}}
set ncasc_groups {
    {{Mdc_l Mnrc_a} {Mnrc_a Mnrc_a} {Mn1c_a Mn1c_a} {Mn1c_b Mn1c_b} {Mnrc_b Mnrc_b} {Mdc_r Mnrc_a}}
    {{Mdv_l Mncr_a} {Mncr_a Mncr_a} {Mncr_b Mncr_b} {Mdv_r Mncr_a}}
    {{Mi_n Mi_n} {Men Men} {Mcn Mcn} {Mcb Mcb} {Mcv Mcv} {Mct Mct}}
    {{Mrep Mrep}}
    {{Mdr_l Mbcr} {Mbcr Mbcr} {Mdr_r Mbcr}}
    {{Mdi_l Mbir} {Mbir Mbir} {Mdi_r Mbir}}
}
set pcasc_groups {
    {{Mdq_l Mprc_a 1} {Mprc_a Mprc_a} {Mpsc_a Mpsc_a} {Mpb Mpb} {Mpsc_b Mpsc_b} {Mprc_b Mprc_b}
        {Mdq_r Mprc_a 1}}
    {{Mi_p Mi_p} {Mep Mep} {Mcp Mcp}}
}
set mirror_row {{Mdm_l Mpr_a 1} {Mpr_a Mpr_a} {Mps_a Mps_a} {Mpn_a Mpn_a} {Mpv Mpv} {Mpn_b Mpn_b}
    {Mps_b Mps_b} {Mpr_b Mpr_b} {Mdm_r Mpr_a 1}}

# tracks of each channel, bottom up
set channels {
    sink_sd {nr n1 vbpc tail}
    sink_gate {nr vbn}
    ncasc_sd {iref nr vbp n1 vbnc rn q vbn vbbc vcm enb drop tail vdd}
    ncasc_gate {iref vbnc q enb enable vbbc vcm}
    pcasc_gate {vbpc pb enable}
    pcasc_sd {vbp pr vcm s2 pb vbpc enb}
    mirror_gate {vbp}
    mirror_sd {pr s2 vbnc vbbc}
}

# riser columns from the left, and the edge of each port's pin
set riser_nets {iref enable vbn vbnc vss vcm vbp vbpc vbbc vdd nr n1 rn q enb pr s2 pb drop tail}
set bottom_pins {iref enable vbn vbnc vss}
set top_pins {vcm vbp vbpc vbbc vdd}

set gap 1.0
set group_gap 4.0
set pitch_track 0.7
set pitch_riser 1.5
set left 2.5
set max_segment 20.2
set drawn {}

proc channel {name y} {
    global channels pitch_track
    foreach net [dict get $channels $name] {
        track $name $net $y
        set y [expr {$y + $pitch_track}]
    }
    return [expr {$y - $pitch_track}]
}

proc groups_width {groups} {
    global gap group_gap
    set width [expr {-$group_gap}]
    foreach group $groups {
        set width [expr {$width + [row_width $group $gap] + $group_gap}]
    }
    return $width
}

# Groups of one row side by side from x, each centred on itself
proc place_groups {groups x y0 side} {
    global gap group_gap
    set rows {}
    foreach group $groups {
        set width [row_width $group $gap]
        lappend rows [place_row $group [expr {$x + $width / 2.0}] $y0 $side $gap]
        set x [expr {$x + $width + $group_gap}]
    }
    return $rows
}

proc top_of {rows} {
    set y 0
    foreach row $rows {
        foreach dev $row {
            set y [expr {max($y, [dict get $dev y1])}]
        }
    }
    return $y
}

# outline of the left block, which holds rows above the sinks

set left_width 0
foreach groups [list [list $mirror_row] $ncasc_groups $pcasc_groups] {
    set left_width [expr {max($left_width, [groups_width $groups])}]
}
set block_x0 0.5
set block_x1 [expr {$left + $left_width + 2.0}]

# resistor arrays: each resistor in an even number of equal strips, so that
# both its ends sit at the top of its array

set resistors {}
foreach name [lsort [dict keys $devices]] {
    if {[dict get [device $name] model] eq "rppd"} {
        lappend resistors $name
    }
}
set resistors [lmap entry [lsort -real -index 1 [lmap name $resistors {
    list $name [lindex [res_size $name] 1]
}]] {lindex $entry 0}]
set arrays {}
foreach name $resistors {
    lassign [res_size $name] w l
    set steps [expr {round($l * 100)}]
    set strips 0
    for {set n 2} {$n <= 100} {incr n 2} {
        if {$steps % $n == 0 && $steps / $n <= round($max_segment * 100)} {
            set strips $n
            break
        }
    }
    if {$strips == 0} {
        error "$name: no even split of $l um into segments of $max_segment um at most"
    }
    set segment [format %.2f [expr {$steps / $strips / 100.0}]]
    set cell [magic::gencell_makecell sg13g2::rppd {*}[dict merge [sg13g2::rppd_defaults] \
        [list w $w l $segment nx $strips guard 0 bar 0 vias 0 doports 0]]]
    dict set arrays $name [dict create cell $cell w $w segment $segment strips $strips]
}

set mim_params [dict get [device Cvcm] params]
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim {*}[dict merge [sg13g2::cap_cmim_defaults] \
    [list w [grid [microns [dict get $mim_params w]]] l [grid [microns [dict get $mim_params l]]] \
    doports 0]]]
lassign [layer_bbox $mim_cell m5] mim_x1 mim_y1 mim_x2 mim_y2
lassign [layer_bbox $mim_cell mimcc] mimc_x1 mimc_y1 mimc_x2 mimc_y2
foreach name [dict keys $arrays] {
    dict set arrays $name body [layer_bbox [dict get $arrays $name cell] rppd]
}
load bias

set array_width [expr {-3.0}]
dict for {name array} $arrays {
    lassign [dict get $array body] x1 - x2 -
    set array_width [expr {$array_width + $x2 - $x1 + 3.0}]
}
set res_x0 [expr {$block_x1 + 3.0}]
set mim_x [expr {$res_x0 + $array_width + 4.0}]
set mim_size [expr {$mim_x2 - $mim_x1}]

set width [expr {max($mim_x + $mim_size + 1.5, [row_width $sink_row $gap] + 4.0)}]
set width [expr {ceil($width * 100.0) / 100.0}]
set cx [grid [expr {$width / 2.0}]]

# sinks: drains down to their tracks, sources into the bottom rail, gates up

tap_rail p 0.5 0.4 [expr {$width - 0.5}] 1.0
set rail_bottom 0.7
set y [channel sink_sd 1.5]
set sinks [place_row $sink_row $cx [expr {$y + 0.6}] top $gap]
route_contacts $sinks sink_sd down [list vss $rail_bottom]
set y [top_of [list $sinks]]
set y [channel sink_gate [expr {$y + 1.05}]]
route_gates $sinks sink_gate
set rail_sink [expr {$y + 0.85}]
tap_rail p 0.5 [expr {$rail_sink - 0.3}] [expr {$width - 0.5}] [expr {$rail_sink + 0.3}]
tie_ends $sinks p [expr {$rail_sink - 0.3}]

# nmos cascodes, the vbnc diodes, the clamps with the inverter, and the replica

set y [channel ncasc_sd [expr {$rail_sink + 0.8}]]
set ncascs [place_groups $ncasc_groups $left [expr {$y + 0.6}] top]
foreach row $ncascs {
    route_contacts $row ncasc_sd down [list vss $rail_sink]
}
set y [channel ncasc_gate [expr {[top_of $ncascs] + 1.05}]]
foreach row $ncascs {
    route_gates $row ncasc_gate
}
set rail_ncasc [expr {$y + 0.85}]
tap_rail p $block_x0 [expr {$rail_ncasc - 0.3}] $block_x1 [expr {$rail_ncasc + 0.3}]
foreach row $ncascs {
    tie_ends $row p [expr {$rail_ncasc - 0.3}]
}

# pmos cascodes with Mpb, and the pmos clamps: gates down, drains and sources up

set well_y0 [expr {$rail_ncasc + 1.3}]
set rail_well [expr {$well_y0 + 0.9}]
tap_rail n $block_x0 [expr {$rail_well - 0.5}] $block_x1 [expr {$rail_well + 0.5}]
set y [channel pcasc_gate [expr {$rail_well + 1.0}]]
set pcascs [place_groups $pcasc_groups $left [expr {$y + 0.85}] bottom]
foreach row $pcascs {
    route_gates $row pcasc_gate
    tie_ends $row n [expr {$rail_well + 0.5}]
}
set y [channel pcasc_sd [expr {[top_of $pcascs] + 0.6}]]
set rail_pcasc [expr {$y + 1.0}]
foreach row $pcascs {
    route_contacts $row pcasc_sd up [list vdd $rail_pcasc]
}
tap_rail n $block_x0 [expr {$rail_pcasc - 0.5}] $block_x1 [expr {$rail_pcasc + 0.5}]

# mirror: Mpr, Mps and Mpn interleaved

set y [channel mirror_gate [expr {$rail_pcasc + 1.0}]]
set mirrors [place_groups [list $mirror_row] $left [expr {$y + 0.85}] bottom]
set mirrors [lindex $mirrors 0]
route_gates $mirrors mirror_gate
tie_ends $mirrors n [expr {$rail_pcasc + 0.5}]
set y [channel mirror_sd [expr {[top_of [list $mirrors]] + 0.6}]]
set rail_top [expr {$y + 1.0}]
route_contacts $mirrors mirror_sd up [list vdd $rail_top]
tap_rail n $block_x0 [expr {$rail_top - 0.5}] $block_x1 [expr {$rail_top + 0.5}]
set well_y1 [expr {$rail_top + 0.9}]
rect nwell [expr {$block_x0 - 0.4}] $well_y0 [expr {$block_x1 + 0.4}] $well_y1
set height [grid [expr {$well_y1 + 0.7}]]

foreach row [concat [list $mirrors] $ncascs $pcascs] {
    if {[dict get [lindex $row end] x1] > $block_x1 - 1.5} {
        error "the rows leave the left block"
    }
}

# risers

set x [expr {$left + 1.5}]
foreach net $riser_nets {
    if {$net in $bottom_pins} {
        set pin bottom
    } elseif {$net in $top_pins} {
        set pin top
    } else {
        set pin ""
    }
    riser $net $x $pin
    set x [expr {$x + $pitch_riser}]
}

dict for {name nets} $channels {
    foreach net $nets {
        land $net track 0 $name
    }
}
foreach y [list $rail_bottom $rail_sink $rail_ncasc] {
    land vss metal1 $y
}
foreach y [list $rail_well $rail_pcasc $rail_top] {
    land vdd metal1 $y
}

# resistors: strips joined in series by Metal1 at alternating ends, each end
# raised on Metal3 to a Metal4 spur of its own height that runs left to its riser

set body_top [expr {$rail_sink + 0.3 + 1.5 + $max_segment}]
set head_top [expr {$body_top + 0.28}]
set spur [expr {$head_top + 1.5}]
set x $res_x0
dict for {name array} $arrays {
    lassign [dict get $array body] bx1 by1 bx2 by2
    set w [dict get $array w]
    set strips [dict get $array strips]
    set pitch [expr {$w + 0.48}]
    if {abs(($bx2 - $bx1) - (($strips - 1) * $pitch + $w)) > 0.004} {
        error "$name: rppd strip pitch is not $pitch um"
    }
    set bottom [expr {$body_top - [dict get $array segment]}]
    place [dict get $array cell] $name [expr {$x - $bx1}] [expr {$bottom - $by1}] 0 origin
    lappend drawn $name
    set first [expr {$x + $w / 2.0}]
    for {set s 0} {$s < $strips - 1} {incr s} {
        set xa [expr {$first + $s * $pitch - 0.23}]
        set xb [expr {$first + ($s + 1) * $pitch + 0.23}]
        if {$s % 2 == 0} {
            rect metal1 $xa [expr {$bottom - 0.36}] $xb [expr {$bottom - 0.2}]
        } else {
            rect metal1 $xa [expr {$body_top + 0.2}] $xb [expr {$body_top + 0.36}]
        }
    }
    lassign [dict get [device $name] nodes] node_a node_b
    foreach net [list $node_a $node_b] s [list 0 [expr {$strips - 1}]] {
        set xs [expr {$first + $s * $pitch}]
        rect metal1 [expr {$xs - 0.23}] [expr {$head_top - 0.15}] [expr {$xs + 0.23}] [expr {$head_top + 0.17}]
        via_stack $xs $head_top
        rect metal3 [expr {$xs - 0.15}] [expr {$head_top - 0.15}] [expr {$xs + 0.15}] $spur
        pad_via3 $xs $spur
        rect metal4 $riser_column($net) [expr {$spur - 0.15}] $xs [expr {$spur + 0.15}]
        land $net metal4 $spur
        set spur [expr {$spur + 1.0}]
    }
    set x [expr {$x + $bx2 - $bx1 + 3.0}]
}

# Cvcm: top plate on TopMetal1 out to the left, down to a Metal4 spur to the
# vcm riser; bottom plate down to the rail above the sinks

set mim_y [expr {$rail_sink + 1.5}]
place $mim_cell Cvcm [expr {$mim_x - $mim_x1}] [expr {$mim_y - $mim_y1}] 0 origin
lappend drawn Cvcm
set contact_y0 [expr {$mim_y + $mimc_y1 - $mim_y1}]
set contact_y1 [expr {$mim_y + $mimc_y2 - $mim_y1}]
if {$spur + 0.82 > $contact_y1 || $spur - 0.82 < $contact_y0} {
    error "the vcm spur at $spur misses the MIM contact"
}
set xv [expr {$mim_x - 1.5}]
rect metal6 [expr {$xv - 0.82}] [expr {$spur - 0.82}] [expr {$mim_x + 4.0}] [expr {$spur + 0.82}]
via5 $xv $spur
rect metal5 [expr {$xv - 0.6}] [expr {$spur - 0.6}] [expr {$xv + 0.6}] [expr {$spur + 0.6}]
via4 $xv $spur
rect metal4 $riser_column(vcm) [expr {$spur - 0.15}] [expr {$xv + 0.4}] [expr {$spur + 0.15}]
rect metal4 [expr {$xv - 0.4}] [expr {$spur - 0.4}] [expr {$xv + 0.4}] [expr {$spur + 0.4}]
land vcm metal4 $spur

foreach fraction {0.2 0.5 0.8} {
    set xs [expr {$mim_x + $fraction * $mim_size}]
    rect metal5 [expr {$xs - 0.6}] [expr {$rail_sink - 0.3}] [expr {$xs + 0.6}] [expr {$mim_y + 0.1}]
    cut via1 $xs $rail_sink
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$xs - 0.3}] [expr {$rail_sink - 0.3}] [expr {$xs + 0.3}] [expr {$rail_sink + 0.3}]
    }
    cut via2 $xs $rail_sink
    cut via3 $xs $rail_sink
    cut via4 $xs $rail_sink
}

finish_row_cell
dict for {name array} $arrays {
    puts "RESISTOR $name [dict get $array strips] x [dict get $array segment] um"
}

writeall force bias $mim_cell {*}[dict values $mos_cells] \
    {*}[lmap {name array} $arrays {dict get $array cell}]
gds write bias.gds

} err]} {
    puts stderr "bias: $err"
    puts stderr $::errorInfo
    file delete -force bias.gds
    quit -noprompt
}
quit -noprompt
