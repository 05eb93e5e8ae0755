# gm/ID sizing rows, one per transistor instance
#   device CELL INSTANCE DEVICE L/um GM/ID ID VDS VSB FINGERS
# VDS and VSB are characterized values at or just below the device's own bias at
# ss_cold. Fingers keep each finger near the 5 um width of the tables, because the
# kit's narrow-width effect moves ID/W by 20% between 4 um and 8 um fingers.
#   fixed CELL INSTANCE DEVICE L/um W/um FINGERS
# is a switch, keeper or logic gate sized for on-resistance, not from the tables.

# gm, per side and half
#   Mt   tails, long and weak for headroom and the tail term of the offset
#   Min  input pair, gm/ID 10 so its Vgs leaves room for the cascode
#   Mnc  NMOS cascodes, keep the drain conductance off node x
#   Mpc  PMOS cascodes
#   Mp   loads, the 60% from vbp
#   Mpf  loads, the 40% driven by the cmfb
foreach side {p n} {
    foreach half {a b} {
        device gm Mt_$side$half  sg13_lv_nmos 5   18 10u 0.2  0   9
        device gm Min_$side$half sg13_lv_nmos 3   10 10u 0.25 0.2 1
        device gm Mnc_$side$half sg13_lv_nmos 0.5 22 10u 0.15 0.2 2
        device gm Mpc_$side$half sg13_lv_pmos 0.5 18 10u 0.25 0.2 4
        device gm Mp_$side$half  sg13_lv_pmos 2   14 6u  0.2  0   6
        device gm Mpf_$side$half sg13_lv_pmos 2   14 4u  0.2  0   3
    }
}

# cmfb: tail, pair and diode loads of the gain-of-one amplifier. Md2 is one finger
# of Mpf's width, so the vcmfb mirror has one finger width
foreach half {a b} {
    device cmfb Mct_$half sg13_lv_nmos 5 18 2.774u 0.2 0 3
    device cmfb Mc1_$half sg13_lv_nmos 1 15 1.387u 0.45 0.2 1
    device cmfb Mc2_$half sg13_lv_nmos 1 15 1.387u 0.45 0.2 1
    device cmfb Md1_$half sg13_lv_pmos 2 14 1.387u 0.45 0 1
    device cmfb Md2_$half sg13_lv_pmos 2 14 1.387u 0.45 0 1
}

# bias: reference diode, sinks, cascoded load reference, the vcm stack and the
# cascode bias replica
foreach half {a b} {
    device bias Mnr_$half sg13_lv_nmos 5 18 5u 0.25 0 5
    device bias Mn1_$half sg13_lv_nmos 5 18 5u 0.25 0 5
    device bias Mnrc_$half sg13_lv_nmos 1 18 5u 0.25 0.2 1
    device bias Mn1c_$half sg13_lv_nmos 1 18 5u 0.25 0.2 1
    device bias Mpr_$half sg13_lv_pmos 2 14 5u 0.2 0 5
    device bias Mps_$half sg13_lv_pmos 2 14 5u 0.2 0 5
    device bias Mpsc_$half sg13_lv_pmos 0.5 18 5u 0.3 0.2 2
    device bias Mprc_$half sg13_lv_pmos 0.5 18 5u 0.25 0.2 2
    device bias Mncr_$half sg13_lv_nmos 0.5 22 2.5u 0.3 0.2 1
}
# Mpn in two and three fingers at Mpr's finger width, 5 uA in all
device bias Mpn_a sg13_lv_pmos 2 14 2u 0.2 0 2
device bias Mpn_b sg13_lv_pmos 2 14 3u 0.2 0 3
device bias Mrep sg13_lv_nmos 3 10 10u 0.3 0 1
device bias Mpb sg13_lv_pmos 0.5 18 5u 0.25 0.2 2
device bias Mn2 sg13_lv_nmos 5 18 5u 0.25 0 5
# buffer cascode line: Mpv feeds the Mbc-like diode, Mbir copies the buffer's
# input over Mn3. Mbir's drain sits at vdd, so its row is at the table's top VDS
device bias Mpv sg13_lv_pmos 2 14 3u 0.2 0 3
device bias Mbcr sg13_lv_nmos 0.5 20 3u 0.45 0.2 1
device bias Mbir sg13_lv_nmos 2 18 2u 0.6 0.2 1
device bias Mn3 sg13_lv_nmos 5 18 5u 0.25 0 5
fixed bias Mi_n sg13_lv_nmos 0.13 1 1
fixed bias Mi_p sg13_lv_pmos 0.13 2 1
fixed bias Men sg13_lv_nmos 0.13 1 1
fixed bias Mep sg13_lv_pmos 0.13 1 1
fixed bias Mcn sg13_lv_nmos 0.13 1 1
fixed bias Mcb sg13_lv_nmos 0.13 1 1
fixed bias Mcv sg13_lv_nmos 0.13 1 1
fixed bias Mcp sg13_lv_pmos 0.13 1 1
fixed bias Mct sg13_lv_nmos 0.13 1 1

# buffer: tails, input and feedback devices, cascodes and mirror
foreach side {p n} {
    foreach half {a b} {
        device buffer Mbt_$side$half sg13_lv_nmos 5 18 46u 0.25 0 41
        device buffer Mbi_$side$half sg13_lv_nmos 2 18 23u 0.2 0.2 9
        device buffer Mbf_$side$half sg13_lv_nmos 2 18 23u 0.2 0.2 9
        device buffer Mbc_$side$half sg13_lv_nmos 0.5 20 23u 0.2 0.2 4
        device buffer Mbg_$side$half sg13_lv_nmos 0.5 20 23u 0.2 0.2 4
        device buffer Mbl_$side$half sg13_lv_pmos 0.5 15 23u 0.45 0 5
        device buffer Mbo_$side$half sg13_lv_pmos 0.5 15 23u 0.45 0 5
    }
}
# buffer power-down: enable inverter, output clamps to vss, mirror gates to vdd
fixed buffer Mi_n sg13_lv_nmos 0.13 1 1
fixed buffer Mi_p sg13_lv_pmos 0.13 2 1
foreach side {p n} {
    fixed buffer Mso_$side sg13_lv_nmos 0.13 1 1
    fixed buffer Msm_$side sg13_lv_pmos 0.13 1 1
}

# capacitor banks: range inverter, switches and keepers; per trim bit an input
# inverter, a second inverter for the 4 MHz part's switches and a NOR with range for
# the 1 MHz part's, all of the range inverter's size; trim switches by bit, Ron C of
# bit 6 on the largest node (yb) at or under the range switch's time constant, halved
# per bit down to the narrowest device (cells/capbank.tcl types out the same widths)
foreach bank {capbank_a capbank_b} {
    fixed $bank Mi_n sg13_lv_nmos 0.13 1 1
    fixed $bank Mi_p sg13_lv_pmos 0.13 2 1
    foreach k {0 1 2 3 4 5 6} {
        fixed $bank Mtb_${k}_n sg13_lv_nmos 0.13 1 1
        fixed $bank Mtb_${k}_p sg13_lv_pmos 0.13 2 1
        fixed $bank Mt4_${k}_n sg13_lv_nmos 0.13 1 1
        fixed $bank Mt4_${k}_p sg13_lv_pmos 0.13 2 1
        fixed $bank Mt1_${k}_na sg13_lv_nmos 0.13 1 1
        fixed $bank Mt1_${k}_nb sg13_lv_nmos 0.13 1 1
        fixed $bank Mt1_${k}_pa sg13_lv_pmos 0.13 2 1
        fixed $bank Mt1_${k}_pb sg13_lv_pmos 0.13 2 1
    }
    foreach node {xp xn yp yn} {
        fixed $bank Ms$node sg13_lv_nmos 0.13 10 4
        fixed $bank Mk$node sg13_lv_nmos 20 0.15 1
        foreach k {0 1 2 3 4 5 6} w {0.15 0.15 0.2 0.4 0.8 1.6 3.2} {
            fixed $bank M4${node}_$k sg13_lv_nmos 0.13 $w 1
            fixed $bank M1${node}_$k sg13_lv_nmos 0.13 $w 1
        }
    }
}
