# Layout of cmfb, the sense resistors, bypass MIMs and diode-loaded amplifier of one gm unit

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set netlist [file join $here .. build netlists cmfb.lvs.spice]

# Tap stripe. The box is the contact area, and diffusion and Metal1 are grown around it.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set cont psc; set diff psd } else { set cont nsc; set diff nsd }
    rect $cont $x1 $y1 $x2 $y2
    rect $diff [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# resistor array helpers

proc strip_x {s} { global strip0 pitch; return [expr {$strip0 + $s * $pitch}] }

# Head Metal1 of a strip as the kit draws it, above (top) or below (bottom) the body
proc head {s end} {
    global body_y1 body_y2
    set x [strip_x $s]
    if {$end eq "top"} {
        return [list [expr {$x - 0.23}] [expr {$body_y2 + 0.2}] [expr {$x + 0.23}] [expr {$body_y2 + 0.36}]]
    }
    return [list [expr {$x - 0.23}] [expr {$body_y1 - 0.36}] [expr {$x + 0.23}] [expr {$body_y1 - 0.2}]]
}

proc head_y {end} {
    global body_y1 body_y2
    if {$end eq "top"} { return [expr {$body_y2 + 0.28}] }
    return [expr {$body_y1 - 0.28}]
}

# Via from a head up to Metal2, with enough Metal1 around it for the minimum area
proc head_via {s end} {
    lassign [head $s $end] x1 y1 x2 y2
    if {$end eq "top"} { set y2 [expr {$y2 + 0.09}] } else { set y1 [expr {$y1 - 0.09}] }
    rect m1 $x1 $y1 $x2 $y2
    via1 [strip_x $s] [head_y $end]
}

# Link two strips at one end. Level 0 bridges neighbours, level n is a U n tracks out.
proc link {s1 s2 end level} {
    lassign [head $s1 $end] x1 h1 - h2
    lassign [head $s2 $end] - - x2 -
    if {$level == 0} { rect m1 $x1 $h1 $x2 $h2; return }
    if {$end eq "top"} {
        set y2 [expr {$h2 + 0.6 * $level}]
        set y1 [expr {$y2 - 0.3}]
        rect m1 $x1 $h1 [expr {$x1 + 0.46}] $y2
        rect m1 [expr {$x2 - 0.46}] $h1 $x2 $y2
    } else {
        set y1 [expr {$h1 - 0.6 * $level}]
        set y2 [expr {$y1 + 0.3}]
        rect m1 $x1 $y1 [expr {$x1 + 0.46}] $h2
        rect m1 [expr {$x2 - 0.46}] $y1 $x2 $h2
    }
    rect m1 $x1 $y1 $x2 $y2
}

# Width per finger, length and finger count of matched devices
proc same_size {names} {
    set first [dict filter [mos_size [lindex $names 0]] key w l nf]
    foreach name $names {
        if {[dict filter [mos_size $name] key w l nf] ne $first} {
            error "$name differs from [lindex $names 0]; the placement assumes matched devices"
        }
    }
    return [dict values $first]
}

# A dummy of a generated cell placed at its origin x y, as tie_dummy reads it: the
# diffusion box from the gate box, 0.34 um wider at each end
proc place_dummy {cell name x y gate side} {
    place $cell $name $x $y 0 origin
    lassign $gate gx1 gy1 gx2 gy2
    return [dict create name $name x0 [expr {$x + $gx1 - 0.34}] x1 [expr {$x + $gx2 + 0.34}] \
        y0 [expr {$y + $gy1}] y1 [expr {$y + $gy2}] side $side dummy 1]
}

if {[catch {

    read_netlist $netlist
    set models {rppd {Rcm_pa Rcm_pb Rcm_na Rcm_nb} cap_cmim {Ccm_p Ccm_n}
        sg13_lv_pmos {Md1_a Md1_b Md2_a Md2_b} sg13_lv_nmos {Mc1_a Mc1_b Mc2_a Mc2_b Mct_a Mct_b}}
    dict for {model names} $models {
        foreach name $names {
            if {![dict exists $devices $name]} { error "$name is missing from $netlist" }
            if {[dict get $devices $name model] ne $model} { error "$name is no longer a $model" }
        }
    }

    # sense resistor split

    # Every resistor is cut into an even number of equal segments (so both of its ends sit at
    # the top of the array), each a multiple of 10 nm and no longer than max_segment.
    set max_segment 90.0
    set res_params [dict get $devices Rcm_pa params]
    set res_w [microns [dict get $res_params w]]
    set res_l [microns [dict get $res_params l]]
    foreach name {Rcm_pb Rcm_na Rcm_nb} {
        set params [dict get $devices $name params]
        if {[dict get $params w] ne [dict get $res_params w] || [dict get $params l] ne [dict get $res_params l]} {
            error "$name differs from Rcm_pa; the interleaved array needs four equal resistors"
        }
    }
    set res_w [grid $res_w]
    set length_steps [expr {round($res_l / 0.01)}]
    set segments 0
    for {set k [expr {2 * int(ceil($res_l / $max_segment / 2.0))}]} {$k <= 400} {incr k 2} {
        if {$length_steps % $k == 0} { set segments $k; break }
    }
    if {$segments == 0} { error "no even split of $res_l um into 10 nm segments" }
    set seg_l [format %.2f [expr {$length_steps / $segments * 0.01}]]
    set strips [expr {4 * $segments + 2}]

    # device cells

    cellname rename (UNNAMED) cmfb
    load cmfb

    set params [dict merge [sg13g2::rppd_defaults] [dict create w $res_w l $seg_l nx $strips \
        guard 0 bar 0 vias 0 doports 0]]
    set gname [magic::gencell_makecell sg13g2::rppd {*}$params]
    cellname rename $gname rppd_cmfb

    set mos_options {guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    lassign [same_size {Md1_a Md1_b Md2_a Md2_b}] w l nf
    set params [dict merge [sg13g2::sg13_lv_pmos_defaults] $mos_options \
        [dict create w $w l $l nf $nf topc 0 botc 1]]
    cellname rename [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$params] cmfb_load
    lassign [same_size {Mc1_a Mc1_b Mc2_a Mc2_b}] w l nf
    set params [dict merge [sg13g2::sg13_lv_nmos_defaults] $mos_options \
        [dict create w $w l $l nf $nf topc 1 botc 0]]
    cellname rename [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params] cmfb_pair
    lassign [same_size {Mct_a Mct_b}] w l tail_nf
    set params [dict merge [sg13g2::sg13_lv_nmos_defaults] $mos_options \
        [dict create w $w l $l nf $tail_nf topc 1 botc 0 conn_gates 1]]
    cellname rename [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$params] cmfb_tail

    set cap_params [dict get $devices Ccm_p params]
    if {$cap_params ne [dict get $devices Ccm_n params]} { error "Ccm_p and Ccm_n differ" }
    set params [dict merge [sg13g2::cap_cmim_defaults] [dict create \
        w [grid [microns [dict get $cap_params w]]] \
        l [grid [microns [dict get $cap_params l]]] doports 0]]
    cellname rename [magic::gencell_makecell sg13g2::cap_cmim {*}$params] cmfb_mim

    # Terminal positions follow from the gate (or resistor body) box and the kit's contact
    # rules, with S/D contact centres 0.19 um outside the gate and poly contacts 0.22 um beyond it.
    lassign [layer_bbox rppd_cmfb rppd] rb_x1 rb_y1 rb_x2 rb_y2
    lassign [layer_bbox cmfb_load pfet] lg_x1 lg_y1 lg_x2 lg_y2
    lassign [layer_bbox cmfb_pair nfet] pg_x1 pg_y1 pg_x2 pg_y2
    lassign [layer_bbox cmfb_tail nfet] tg_x1 tg_y1 tg_x2 tg_y2
    lassign [layer_bbox cmfb_load nwell] lw_x1 lw_y1 lw_x2 lw_y2
    lassign [layer_bbox cmfb_mim m5] mb_x1 mb_y1 mb_x2 mb_y2
    lassign [layer_bbox cmfb_mim m6] mt_x1 mt_y1 mt_x2 mt_y2
    load cmfb
    set pitch [expr {$res_w + 0.48}]
    if {abs(($rb_x2 - $rb_x1) - (($strips - 1) * $pitch + $res_w)) > 0.004} {
        error "rppd strip pitch is not [expr {$res_w + 0.48}] um"
    }

    # resistor array

    # Strip s holds segment g = (s-1)/4 of one resistor. Groups alternate between the orders
    # pa na pb nb and nb pb na pa, so the links between neighbouring groups nest and can be
    # drawn in Metal1 alone. Strips 0 and strips-1 are dummies tied to vss.
    set tap_x 0.4
    set strip0 2.07
    set body_y1 3.4
    set body_y2 [expr {$body_y1 + $seg_l}]
    place rppd_cmfb r_array [expr {$strip0 - $res_w / 2.0 - $rb_x1}] [expr {$body_y1 - $rb_y1}] 0 origin
    set last [expr {$strips - 1}]
    set tap_xr [expr {$strip0 + $last * $pitch + ($strip0 - $tap_x)}]

    # MIM corner and amplifier columns (x)

    set mim_w [expr {$mb_x2 - $mb_x1}]
    set mim_h [expr {$mb_y2 - $mb_y1}]
    set mim_gap 1.2
    set mimp_x1 0.6
    set mimn_x1 [expr {$mimp_x1 + $mim_w + $mim_gap}]
    set mim_x2 [expr {$mimn_x1 + $mim_w}]
    set pin_outp [expr {$mimp_x1 + $mim_w / 2.0}]
    set pin_outn [expr {$mimn_x1 + $mim_w / 2.0}]
    set stack_x [expr {$mimp_x1 + $mim_w + $mim_gap / 2.0}]

    # Each row of the amplifier ends in a dummy of its neighbour's size at both sides, tied
    # to a tap column 0.6 um off its diffusion. The left tail dummy's column sits just
    # inside the tail rail's left end.
    set tail_width [expr {$tg_x2 - $tg_x1 + 0.76}]
    set tail_gap 1.0
    set tail_step [expr {$tail_width + $tail_gap}]
    set x_midv [expr {$mim_x2 + 1.2}]
    set tail_a [grid [expr {$x_midv + 1.2 + $tail_step + ($tail_width / 2.0) - ($tg_x1 + $tg_x2) / 2.0}]]
    set tail_b [grid [expr {$tail_a + $tail_step}]]
    set amp_c [expr {($tail_a + $tail_b) / 2.0}]
    set col_pitch 5.0
    for {set i 0} {$i < 4} {incr i} { set col($i) [grid [expr {$amp_c + $col_pitch * ($i - 1.5)}]] }
    set pin_vcm [expr {($col(1) + $col(2)) / 2.0}]
    set l_load [expr {$lg_x2 - $lg_x1}]
    set l_pair [expr {$pg_x2 - $pg_x1}]
    set load_d [expr {$l_load / 2.0 + 0.19}]
    set pair_d [expr {$l_pair / 2.0 + 0.19}]
    set pin_vcmfb [expr {$col(2) + $load_d}]
    set pin_vdd [expr {$col(3) + $col_pitch / 2.0}]
    set pin_vbn [expr {$tail_b + $tail_step + $tg_x2 + 0.34 + 1.2 + 1.0}]

    # The right tap column, and the vss pin on it, move out past the amplifier where it
    # is wider than the resistor array.
    set tap_xr [grid [expr {max($tap_xr, $pin_vbn + 3.0)}]]
    set pin_vss $tap_xr

    # Strip offsets of each resistor inside a pair of groups, for the two link ends
    set bottom_links {nb {4 5 0} pb {3 6 1} na {2 7 2} pa {1 8 3}}
    set top_links {pa {4 5 0} na {3 6 1} pb {2 7 2} nb {1 8 3}}
    for {set g 0} {$g < $segments - 1} {incr g} {
        set base [expr {4 * $g}]
        if {$g % 2 == 0} { set links $bottom_links; set end bottom } else { set links $top_links; set end top }
        dict for {res link} $links {
            lassign $link a b level
            link [expr {$base + $a}] [expr {$base + $b}] $end $level
        }
    }

    # The last group reads nb pb na pa, so rpm joins its 2nd and 4th strips (Metal1 U) and
    # rnm its 1st and 3rd (Metal2 bridge over the rpm leg).
    set base [expr {4 * ($segments - 1)}]
    link [expr {$base + 2}] [expr {$base + 4}] top 1
    set yh [head_y top]
    head_via [expr {$base + 1}] top
    head_via [expr {$base + 3}] top
    rect m2 [expr {[strip_x [expr {$base + 1}]] - 0.1}] [expr {$yh - 0.145}] \
        [expr {[strip_x [expr {$base + 3}]] + 0.1}] [expr {$yh + 0.145}]

    # dummies to the tap columns
    foreach end {top bottom} {
        lassign [head 0 $end] - y1 x2 y2
        rect m1 [expr {$tap_x - 0.4}] $y1 $x2 $y2
        lassign [head $last $end] x1 y1 - y2
        rect m1 $x1 $y1 [expr {$tap_xr + 0.4}] $y2
    }

    # substrate ties around the array
    set array_top [expr {$body_y2 + 0.36 + 1.8}]
    tap p [expr {$tap_x - 0.15}] 0.25 [expr {$tap_x + 0.15}] [expr {$array_top - 0.25}]
    rect m1 [expr {$tap_x - 0.4}] 0 [expr {$tap_x + 0.4}] $array_top
    tap p [expr {$tap_x - 0.15}] 0.25 [expr {$tap_xr + 0.15}] 0.55
    rect m1 [expr {$tap_x - 0.4}] 0 [expr {$tap_xr + 0.4}] 0.8

    # channel above the array

    set y_mid [expr {$array_top + 0.45}]
    set y_outn [expr {$y_mid + 0.8}]
    set y_outp [expr {$y_mid + 1.6}]

    # amplifier rows (y)

    set amp_y $y_mid
    set rail_y2 [expr {$amp_y + 0.8}]
    set tail_y [grid [expr {$rail_y2 + 0.8 - $tg_y1}]]
    set tail_bar [expr {$tail_y + $tg_y2 + 0.22}]
    set ct_y [expr {$tail_bar + 0.08 + 0.45}]
    set pair_y [grid [expr {$ct_y + 0.15 + 0.6 - $pg_y1}]]
    set pair_bar [expr {$pair_y + $pg_y2 + 0.22}]
    set bus_base [expr {$pair_bar + 0.08 + 0.45}]
    foreach {net j} {mid 0 vcm 1 d1 2 vcmfb 3} { set bus($net) [expr {$bus_base + 0.6 * $j}] }
    set load_y [grid [expr {$bus(vcmfb) + 0.15 + 0.6 + 0.3 - ($lg_y1 - 0.22)}]]
    set load_bar [expr {$load_y + $lg_y1 - 0.22}]
    set ntap_y [expr {$load_y + $lg_y2 + 0.6 + 0.15}]
    set top_y [expr {$ntap_y + 0.4 + 1.0 + 1.4}]

    set mim_y1 [expr {$top_y - 1.4 - 1.0 - $mim_h}]
    if {$mim_y1 < $y_outp + 1.0} { set mim_y1 [expr {$y_outp + 1.0}] }
    set top_y [expr {$mim_y1 + $mim_h + 1.0 + 1.4}]
    set pin_y [expr {$top_y - 0.7}]

    # tails, strips vss ct vss ct in Mct_a and ct vss ct vss in Mct_b
    place cmfb_tail Mct_a $tail_a $tail_y 0 origin
    place cmfb_tail Mct_b $tail_b $tail_y 0 origin
    set tail_gate [list $tg_x1 $tg_y1 $tg_x2 $tg_y2]
    set tail_l [place_dummy cmfb_tail Mdum_tail_l [expr {$tail_a - $tail_step}] $tail_y $tail_gate top]
    set tail_r [place_dummy cmfb_tail Mdum_tail_r [expr {$tail_b + $tail_step}] $tail_y $tail_gate top]
    tie_dummy $tail_l p left $amp_y
    tie_dummy $tail_r p right $amp_y
    set strip_step [expr {($tg_x2 - $tg_x1 + 0.38) / $tail_nf}]
    set strip_y1 [expr {$tail_y + $tg_y1 + 0.07}]
    set strip_y2 [expr {$tail_y + $tg_y2 - 0.07}]
    set ct_strips {}
    for {set s 0} {$s <= $tail_nf} {incr s} {
        foreach origin [list $tail_a $tail_b] odd {1 0} {
            set x [expr {$origin + $tg_x1 - 0.19 + $s * $strip_step}]
            if {($s % 2) == $odd} {
                lappend ct_strips $x
                via1 $x [expr {$strip_y2 - 0.15}] vert
                rect m2 [expr {$x - 0.15}] [expr {$strip_y2 - 0.25}] [expr {$x + 0.15}] [expr {$ct_y + 0.15}]
                via1 $x $ct_y
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$amp_y + 0.4}] [expr {$x + 0.13}] $strip_y1
            }
        }
    }
    # The gate bar steps up to Metal2 at the end of Mct_b to pass over the right dummy.
    set bar_end [expr {$tail_b + $tg_x2 + 0.19}]
    rect m1 [expr {$tail_a + $tg_x1 - 0.19}] [expr {$tail_bar - 0.08}] $bar_end [expr {$tail_bar + 0.08}]
    via1 $bar_end $tail_bar
    rect m2 [expr {$bar_end - 0.15}] [expr {$tail_bar - 0.15}] [expr {$pin_vbn + 0.15}] [expr {$tail_bar + 0.15}]
    rect m2 [expr {$pin_vbn - 0.15}] $tail_bar [expr {$pin_vbn + 0.15}] $pin_y

    # tail rail, joined to the right tap column
    tap p [expr {$x_midv - 0.5}] [expr {$amp_y + 0.25}] [expr {$tap_xr + 0.15}] [expr {$amp_y + 0.55}]
    rect m1 [expr {$x_midv - 0.5}] $amp_y $tap_xr $rail_y2

    # ct bus
    set ct_x1 [tcl::mathfunc::min {*}$ct_strips]
    set ct_x2 [tcl::mathfunc::max {*}$ct_strips]
    rect m1 [expr {$ct_x1 - 0.15}] [expr {$ct_y - 0.15}] [expr {$ct_x2 + 0.15}] [expr {$ct_y + 0.15}]

    # input pair as ABBA (Mc1_a Mc2_a Mc2_b Mc1_b)
    set pair_names {Mc1_a Mc2_a Mc2_b Mc1_b}
    set load_names {Md1_a Md2_a Md2_b Md1_b}
    set gate_net {mid vcm vcm mid}
    set drain_net {d1 vcmfb vcmfb d1}
    for {set i 0} {$i < 4} {incr i} {
        set x $col($i)
        place cmfb_pair [lindex $pair_names $i] $x $pair_y 0 origin
        # source down to ct
        rect m1 [expr {$x - $pair_d - 0.13}] [expr {$ct_y - 0.15}] [expr {$x - $pair_d + 0.13}] [expr {$pair_y + $pg_y1 + 0.07}]
        # drain up to its bus
        set xd [expr {$x + $pair_d}]
        set yd [expr {$pair_y + $pg_y2 - 0.07 - 0.15}]
        via1 $xd $yd vert
        rect m2 [expr {$xd - 0.15}] [expr {$yd - 0.1}] [expr {$xd + 0.15}] [expr {$bus([lindex $drain_net $i]) + 0.15}]
        via1 $xd $bus([lindex $drain_net $i])
        # gate up to its bus
        via1 $x $pair_bar
        rect m2 [expr {$x - 0.15}] $pair_bar [expr {$x + 0.15}] [expr {$bus([lindex $gate_net $i]) + 0.15}]
        via1 $x $bus([lindex $gate_net $i])
    }

    # Pair dummies have no rail of their own: their plates reach sideways on Metal1 to
    # the tail dummies' tap columns, which rise to the pair's height.
    set pair_gate [list $pg_x1 $pg_y1 $pg_x2 $pg_y2]
    set pair_l [place_dummy cmfb_pair Mdum_pair_l [expr {$col(0) - $col_pitch}] $pair_y $pair_gate top]
    set pair_r [place_dummy cmfb_pair Mdum_pair_r [expr {$col(3) + $col_pitch}] $pair_y $pair_gate top]
    foreach pair [list $pair_l $pair_r] tail [list $tail_l $tail_r] end {left right} {
        lassign [dummy_plate $pair] y0 y1
        if {$end eq "left"} {
            set x0 [expr {[dict get $tail x0] - 1.2}]
            set x1 [expr {[dict get $tail x0] - 0.6}]
            set bridge [list $x0 [expr {[dict get $pair x0] + 0.02}]]
        } else {
            set x0 [expr {[dict get $tail x1] + 0.6}]
            set x1 [expr {[dict get $tail x1] + 1.2}]
            set bridge [list [expr {[dict get $pair x1] - 0.02}] $x1]
        }
        rect m1 $x0 [dict get $tail y1] $x1 $y1
        rect m1 [lindex $bridge 0] $y0 [lindex $bridge 1] $y1
    }

    # diode loads in one n-well
    for {set i 0} {$i < 4} {incr i} {
        set x $col($i)
        place cmfb_load [lindex $load_names $i] $x $load_y 0 origin
        # source up to the n-tap rail
        rect m1 [expr {$x - $load_d - 0.13}] [expr {$load_y + $lg_y2 - 0.1}] [expr {$x - $load_d + 0.13}] $ntap_y
        # drain to gate, then down to its bus
        set xd [expr {$x + $load_d}]
        rect m1 [expr {$x + $l_load / 2.0 - 0.2}] [expr {$load_bar - 0.08}] [expr {$xd + 0.13}] [expr {$load_y + $lg_y1 + 0.15}]
        via1 $xd $load_bar
        set y2 $load_bar
        if {$i == 2} { set y2 $pin_y }
        rect m2 [expr {$xd - 0.15}] [expr {$bus([lindex $drain_net $i]) - 0.15}] [expr {$xd + 0.15}] $y2
        via1 $xd $bus([lindex $drain_net $i])
    }
    set load_gate [list $lg_x1 $lg_y1 $lg_x2 $lg_y2]
    set load_l [place_dummy cmfb_load Mdum_load_l [expr {$col(0) - $col_pitch}] $load_y $load_gate bottom]
    set load_r [place_dummy cmfb_load Mdum_load_r [expr {$col(3) + $col_pitch}] $load_y $load_gate bottom]
    tie_dummy $load_l n left [expr {$ntap_y + 0.15}] 1.0
    tie_dummy $load_r n right [expr {$ntap_y + 0.15}] 1.0
    set well_x1 [expr {[dict get $load_l x0] - 1.6}]
    set well_x2 [expr {max($pin_vdd + 0.3, [dict get $load_r x1] + 1.6)}]
    tap n [expr {$well_x1 + 0.07}] [expr {$ntap_y - 0.15}] [expr {$well_x2 - 0.07}] [expr {$ntap_y + 0.15}]
    rect m1 $well_x1 [expr {$ntap_y - 0.4}] $well_x2 [expr {$ntap_y + 0.4}]
    rect nwell [expr {$well_x1 - 0.4}] [expr {$load_y + $lw_y1}] [expr {$well_x2 + 0.4}] [expr {$ntap_y + 0.8}]
    via1 $pin_vdd $ntap_y
    rect m2 [expr {$pin_vdd - 0.15}] $ntap_y [expr {$pin_vdd + 0.15}] $pin_y

    # buses
    rect m1 [expr {$col(0) - 0.15}] [expr {$bus(mid) - 0.15}] [expr {$col(3) + 0.15}] [expr {$bus(mid) + 0.15}]
    rect m1 [expr {$col(1) - 0.15}] [expr {$bus(vcm) - 0.15}] [expr {$col(2) + 0.15}] [expr {$bus(vcm) + 0.15}]
    rect m1 [expr {$col(0) + $pair_d - 0.15}] [expr {$bus(d1) - 0.15}] [expr {$col(3) + $load_d + 0.15}] [expr {$bus(d1) + 0.15}]
    rect m1 [expr {$col(1) + $pair_d - 0.15}] [expr {$bus(vcmfb) - 0.15}] [expr {$col(2) + $load_d + 0.15}] [expr {$bus(vcmfb) + 0.15}]
    # Pair and load drains meet their bus 0.5 um apart, so they are joined there to avoid a Metal2 notch.
    for {set i 0} {$i < 4} {incr i} {
        set y $bus([lindex $drain_net $i])
        rect m2 [expr {$col($i) + $pair_d - 0.15}] [expr {$y - 0.15}] [expr {$col($i) + $load_d + 0.15}] [expr {$y + 0.15}]
    }
    via1 $pin_vcm $bus(vcm)
    rect m2 [expr {$pin_vcm - 0.15}] $bus(vcm) [expr {$pin_vcm + 0.15}] $pin_y

    # right tap column up to the vss pin
    tap p [expr {$tap_xr - 0.15}] 0.25 [expr {$tap_xr + 0.15}] [expr {$pin_y - 0.4}]
    rect m1 [expr {$tap_xr - 0.4}] 0 [expr {$tap_xr + 0.4}] [expr {$pin_y + 0.15}]
    via1 $tap_xr $pin_y
    rect m2 [expr {$tap_xr - 0.2}] [expr {$pin_y - 0.2}] [expr {$tap_xr + 0.2}] [expr {$pin_y + 0.2}]

    # outp, outn and mid from the first group (strips 1 to 4)
    set yh [head_y top]
    link 3 4 top 0
    foreach s {1 2 3} net {outp outn mid} {
        set x [strip_x $s]
        head_via $s top
        rect m2 [expr {$x - 0.15}] $yh [expr {$x + 0.15}] [expr {[set y_$net] + 0.15}]
    }
    rect m2 [expr {[strip_x 1] - 0.15}] [expr {$y_outp - 0.15}] [expr {$pin_outp + 0.15}] [expr {$y_outp + 0.15}]
    rect m2 [expr {$pin_outp - 0.15}] [expr {$y_outp - 0.15}] [expr {$pin_outp + 0.15}] $pin_y
    rect m2 [expr {[strip_x 2] - 0.15}] [expr {$y_outn - 0.15}] [expr {$pin_outn + 0.15}] [expr {$y_outn + 0.15}]
    rect m2 [expr {$pin_outn - 0.15}] [expr {$y_outn - 0.15}] [expr {$pin_outn + 0.15}] $pin_y
    rect m2 [expr {[strip_x 3] - 0.15}] [expr {$y_mid - 0.15}] [expr {$x_midv + 0.15}] [expr {$y_mid + 0.15}]
    rect m2 [expr {$x_midv - 0.15}] [expr {$y_mid - 0.15}] [expr {$x_midv + 0.15}] [expr {$bus(mid) + 0.15}]
    rect m2 [expr {$x_midv - 0.15}] [expr {$bus(mid) - 0.15}] [expr {$col(0) + 0.15}] [expr {$bus(mid) + 0.15}]

    # MIMs with top plates up to the outp and outn pins and joined bottom plates down to mid
    place cmfb_mim Ccm_p [expr {$mimp_x1 - $mb_x1}] [expr {$mim_y1 - $mb_y1}] 0 origin
    place cmfb_mim Ccm_n [expr {$mimn_x1 - $mb_x1}] [expr {$mim_y1 - $mb_y1}] 0 origin
    set plate_top [expr {$mim_y1 - $mb_y1 + $mt_y2}]
    rect m5 [expr {$mimp_x1 + $mim_w - 0.1}] $mim_y1 [expr {$mimn_x1 + 0.1}] [expr {$mim_y1 + $mim_h}]
    rect m5 [expr {$stack_x - 0.6}] [expr {$y_mid - 0.5}] [expr {$stack_x + 0.6}] [expr {$mim_y1 + 0.1}]
    rect m4 [expr {$stack_x - 0.4}] [expr {$y_mid - 0.4}] [expr {$stack_x + 0.4}] [expr {$y_mid + 0.4}]
    rect m3 [expr {$stack_x - 0.4}] [expr {$y_mid - 0.4}] [expr {$stack_x + 0.4}] [expr {$y_mid + 0.4}]
    via2 $stack_x $y_mid
    via3 $stack_x $y_mid
    via4 $stack_x $y_mid
    foreach x [list $pin_outp $pin_outn] {
        rect m6 [expr {$x - 0.82}] [expr {$plate_top - 1.0}] [expr {$x + 0.82}] [expr {$pin_y + 0.63}]
        rect m5 [expr {$x - 0.6}] [expr {$pin_y - 0.6}] [expr {$x + 0.6}] [expr {$pin_y + 0.6}]
        rect m4 [expr {$x - 0.4}] [expr {$pin_y - 0.4}] [expr {$x + 0.4}] [expr {$pin_y + 0.4}]
        via3 $x $pin_y
        via4 $x $pin_y
        via5 $x $pin_y
    }

    # pins on Metal3 at the top edge
    set pin_x [dict create outp $pin_outp outn $pin_outn vcm $pin_vcm vcmfb $pin_vcmfb \
        vbn $pin_vbn vdd $pin_vdd vss $pin_vss]
    set pin_boxes {}
    foreach net $ports {
        set x [dict get $pin_x $net]
        via2 $x $pin_y
        set pin [list [grid [expr {$x - 0.6}]] [grid [expr {$top_y - 1.4}]] [grid [expr {$x + 0.6}]] [grid $top_y]]
        rect m3 {*}$pin
        box [lindex $pin 0]um [lindex $pin 1]um [lindex $pin 2]um [lindex $pin 3]um
        label $net c metal3
        select area label
        port make
        select clear
        lappend pin_boxes $net $pin
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    if {abs($x1) > 0.001 || abs($y1) > 0.001} { error "cell origin is at $x1 $y1, not at 0 0" }
    # the generated cells go next to cmfb.mag so that it opens on its own
    writeall force
    gds write cmfb.gds

    foreach {net pin} $pin_boxes { puts "PORT $net metal3 [join $pin { }]" }
    puts "SIZE [grid $x2] [grid $y2]"
    puts "MIM keep-out (Metal4, Metal5, TopMetal1): 0 [grid [expr {$y_mid - 0.5}]] [grid [expr {$mim_x2 + 0.1}]] [grid $top_y]"
    puts "resistor segments: $segments x $seg_l um per resistor, $strips strips"

} err]} {
    puts stderr "cmfb: $err"
    file delete cmfb.gds
    exit 1
}
quit -noprompt
