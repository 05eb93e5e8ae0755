# gm: the unit transconductor, drawn from the sizes in its LVS netlist

if {[catch {

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
read_netlist [file join $here .. build netlists gm.lvs.spice]

units microns
snap internal
drc off

# Start from an empty cell, because load would read the last run's gm.mag.
if {[file exists gm.mag]} {
    file delete gm.mag
}

# The MIM cell is measured before gm is loaded, since layer_bbox loads the cell it reads.
set mim_params [dict get [device Cc] params]
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim {*}[dict merge [sg13g2::cap_cmim_defaults] \
    [list w [grid [microns [dict get $mim_params w]]] l [grid [microns [dict get $mim_params l]]] \
    doports 0]]]
lassign [layer_bbox $mim_cell m5] plate_x1 plate_y1 plate_x2 plate_y2
lassign [layer_bbox $mim_cell mimcap] mim_x1 - mim_x2 -
load gm

# rows

# Every row ends in a one-finger dummy of its neighbour's finger, so that no
# edge finger belongs to one half alone.
set tail_row {{Mdum_tail_l Mt_pa 1} {Mt_pa Mt_pa} {Mt_na Mt_na} {Mt_nb Mt_nb} {Mt_pb Mt_pb}
    {Mdum_tail_r Mt_pb 1}}
set input_row {{Mdum_l Min_pa} {Min_pa Min_pa} {Min_na Min_na} {Min_nb Min_nb}
    {Min_pb Min_pb} {Mdum_r Min_pa}}
set ncasc_row {{Mdum_ncasc_l Mnc_pa 1} {Mnc_pa Mnc_pa} {Mnc_na Mnc_na} {Mnc_nb Mnc_nb}
    {Mnc_pb Mnc_pb} {Mdum_ncasc_r Mnc_pb 1}}
set pcasc_row {{Mdum_pcasc_l Mpc_pa 1} {Mpc_pa Mpc_pa} {Mpc_na Mpc_na} {Mpc_nb Mpc_nb}
    {Mpc_pb Mpc_pb} {Mdum_pcasc_r Mpc_pb 1}}
set load_row {{Mdum_load_l Mp_pa 1} {Mp_pa Mp_pa} {Mpf_pa Mpf_pa} {Mp_na Mp_na} {Mpf_na Mpf_na}
    {Mpf_nb Mpf_nb} {Mp_nb Mp_nb} {Mpf_pb Mpf_pb} {Mp_pb Mp_pb} {Mdum_load_r Mp_pb 1}}
set gap 1.0

# Each dummy ties to a tap column beside it, 0.6 um wide in the substrate and
# 1 um in the n-well (NBL.a), 0.6 um off the row.
set tie_p 1.2
set tie_n 1.6

# the devices of a row between its two dummies
proc matched {row} {
    return [lrange $row 1 end-1]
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

set nmos_half [expr {max([row_width $input_row $gap] / 2.0 + 1.3,
    [row_width $ncasc_row $gap] / 2.0 + $tie_p, $reach + 1.5)}]
set pmos_half [expr {max([row_width $load_row $gap] / 2.0 + $tie_n,
    [row_width $pcasc_row $gap] / 2.0 + $tie_n, $reach + 1.5)}]
set width [expr {max([row_width $tail_row $gap] + 2.0 * $tie_p + 1.6, 2.0 * $nmos_half + 2.0, \
    2.0 * $pmos_half + 3.0)}]
set width [expr {ceil($width * 100.0) / 100.0}]
set cx [grid [expr {$width / 2.0}]]

set drawn {}

# tails: drains down to their tracks, sources into the bottom rail

tap_rail p 0.5 0.4 [expr {$width - 0.5}] 1.0
# sn next to the rail: sp's track spans the row, since the p tails sit at both
# ends, and its input track lies lowest, so the two sources come out 5 fF apart
# rather than 9 fF with sp here as well
track tail sn 1.5
track tail sp 2.2
set tails [place_row $tail_row $cx 2.8 top $gap]
route_contacts $tails tail down {vss 0.7}
set tail_strap [strap [matched $tails]]
set y [dict get [lindex $tails 0] y1]
tap_rail p 0.5 [expr {$y + 1.1}] [expr {$width - 0.5}] [expr {$y + 1.7}]
set rail_tail [expr {$y + 1.4}]
tie_ends $tails p [expr {$rail_tail + 0.3}]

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

# Cc sits over Rs on the centre line, where only sp, sn and the Rs midpoint run
# below it, and its plates reach the sp and sn risers on equal straps.
set mim_y [expr {$rail_tail - $plate_y1}]
place $mim_cell Cc $cx $mim_y 0 origin
lappend drawn Cc
set plate_top [expr {$mim_y + $plate_y2}]

# input pair: dummy, Min_pa, Min_na, Min_nb, Min_pb, dummy

set y [expr {max($ra + $res_w, $plate_top) + 0.9}]
foreach net {sp sn dn dp} {
    track input $net $y
    set y [expr {$y + 0.7}]
}
set inputs [place_row $input_row $cx [expr {$y - 0.1}] top $gap]
route_contacts $inputs input down
set y [dict get [lindex $inputs 0] y1]
track input_gate inp [expr {$y + 1.05}]
track input_gate inn [expr {$y + 1.75}]
route_gates $inputs input_gate
set rail_input [expr {$y + 2.6}]
tap_rail p [expr {$cx - $nmos_half}] [expr {$rail_input - 0.3}] \
    [expr {$cx + $nmos_half}] [expr {$rail_input + 0.3}]

tie_ends $inputs p [expr {$rail_input + 0.3}]

# nmos cascodes

set y [expr {$rail_input + 0.8}]
foreach net {dn dp outn outp} {
    track ncasc $net $y
    set y [expr {$y + 0.7}]
}
set ncascs [place_row $ncasc_row $cx [expr {$y - 0.1}] top $gap]
route_contacts $ncascs ncasc down
set ncasc_strap [strap [matched $ncascs]]
set y [dict get [lindex $ncascs 0] y1]
set rail_ncasc [expr {$y + 1.4}]
tap_rail p [expr {$cx - $nmos_half}] [expr {$rail_ncasc - 0.3}] \
    [expr {$cx + $nmos_half}] [expr {$rail_ncasc + 0.3}]
tie_ends $ncascs p [expr {$rail_ncasc + 0.3}]

# pmos cascodes: gates down, drains and sources up

set well_y0 [expr {$rail_ncasc + 1.3}]
set rail_well [expr {$well_y0 + 0.9}]
tap_rail n [expr {$cx - $pmos_half}] [expr {$rail_well - 0.5}] \
    [expr {$cx + $pmos_half}] [expr {$rail_well + 0.5}]
set pcascs [place_row $pcasc_row $cx [expr {$rail_well + 1.3}] bottom $gap]
set pcasc_strap [strap [matched $pcascs]]
tie_ends $pcascs n [expr {$rail_well - 0.5}]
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
set loads [place_row $load_row $cx [expr {$y + 1.55}] bottom $gap]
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
tie_ends $loads n [expr {$rail_top + 0.5}]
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

# Cc: top plate on TopMetal1 to sp, bottom plate on Metal5 to sn
set x_sp $riser_column(sp)
set x_sn $riser_column(sn)
rect metal6 [expr {$x_sp - 0.82}] [expr {$mim_y - 0.82}] [expr {$cx + $mim_x1 + 1.0}] [expr {$mim_y + 0.82}]
via5 $x_sp $mim_y
rect metal5 [expr {$x_sp - 0.6}] [expr {$mim_y - 0.6}] [expr {$x_sp + 0.6}] [expr {$mim_y + 0.6}]
rect metal5 [expr {$cx + $plate_x2 - 0.1}] [expr {$mim_y - 0.82}] [expr {$x_sn + 0.82}] [expr {$mim_y + 0.82}]
foreach x [list $x_sp $x_sn] net {sp sn} {
    via4 $x $mim_y
    rect metal4 [expr {$x - 0.4}] [expr {$mim_y - 0.4}] [expr {$x + 0.4}] [expr {$mim_y + 0.4}]
    land $net metal4 $mim_y
}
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

# The cascode straps reach their risers on Metal2, since a Metal1 strap would
# run into the plate of the dummy beyond the row's end.
foreach {net box} [list vbnc $ncasc_strap vbpc $pcasc_strap] {
    lassign $box x0 y0 x1 y1
    set x $riser_column($net)
    set y [expr {($y0 + $y1) / 2.0}]
    if {$x > $x1} {
        set end [expr {$x1 - 0.3}]
    } else {
        set end [expr {$x0 + 0.3}]
    }
    cut via1 $end $y
    rect metal2 [expr {min($end, $x) - 0.25}] [expr {$y - 0.15}] [expr {max($end, $x) + 0.25}] [expr {$y + 0.15}]
    land $net metal2 $y
}

foreach y [list 0.7 $rail_tail $rail_input $rail_ncasc] {
    land vss metal1 $y
}
foreach y [list $rail_well $rail_top] {
    land vdd metal1 $y
}

finish_row_cell

writeall force gm $res_cell $mim_cell {*}[dict values $mos_cells]
gds write gm.gds

} err]} {
    puts stderr "gm: $err"
    puts stderr $::errorInfo
    quit -noprompt
}
quit -noprompt
