#!/usr/bin/env tclsh
# Types out the datasheet's figure tables (reStructuredText) from the files of one
# sign-off run, the headroom bench run beside it and the model records
#   tclsh doc/datasheet_tables.tcl RUN HEADROOM RECORDS
# RUN is a signoff run folder (build/signoff/lazgmc), HEADROOM the --out folder of
# `signoff sim signoff/lazgmc.toml headroom`, RECORDS build/records/model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas model_decks.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/datasheet_tables.tcl RUN HEADROOM RECORDS"
    exit 2
}
lassign $argv run headroom records
set corners {tt ss_cold ss_hot ff_cold ff_hot}

# "name = value" figures of one run's log
proc figures_of {path names} {
    ::modeldecks::printed [::meas::slurp $path] $names $path
}

proc cell {value digits} { format "%.${digits}f" $value }

# one figure of a bench at every corner, each cell "1 MHz / 4 MHz range"
proc range_cells {spec bench name digits scale} {
    set cells {}
    foreach corner $::corners {
        set pair {}
        foreach fc_mhz {1 4} {
            set value [dict get [figures_of [file join $spec $bench ${corner}_fc_mhz_$fc_mhz run.log] $name] $name]
            lappend pair [cell [expr {$value * $scale}] $digits]
        }
        lappend cells [join $pair " / "]
    }
    return $cells
}

proc table {title header rows} {
    set lines [list $title "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set lead "   * - "
        foreach item $row {
            lappend lines "$lead$item"
            set lead "     - "
        }
    }
    lappend lines ""
    puts [join $lines \n]
}

# a table of one bench's figures, FIGURES as name, label and digits, each cell "1 MHz / 4 MHz"
proc bench_table {title spec bench figures} {
    set rows {}
    foreach {name label digits} $figures {
        lappend rows [concat [list $label] [range_cells $spec $bench $name $digits 1.0]]
    }
    table $title [concat figure $::corners] $rows
}

if {[catch {
    set spec [file join $run spec]

    # extra figures of the benches, at every corner, "1 MHz / 4 MHz"
    set rows {}
    foreach {bench name label digits scale} {
        main settle_us "settle time after enable, us" 2 1
        main idle_ua "supply current disabled (iref included), uA" 2 1
        ac group_delay_us "group delay at fc/10, us" 4 1
        ac group_delay_peak_us "largest group delay from fc/10 to fc, us" 4 1
        buffer closed_bw_hz "buffer closed-loop bandwidth, MHz" 1 1e-6
        ac f0_a_ratio "biquad A f0, x nominal" 4 1
        ac q_a "biquad A Q (ideal 0.541)" 3 1
        ac f0_b_ratio "biquad B f0, x nominal" 4 1
        ac q_b "biquad B Q (ideal 1.307)" 3 1
        ac bw_dev_db "largest deviation from Butterworth up to fc, own cutoff, dB" 3 1
        ac bw_dev_2fc_db "deviation from Butterworth at 2 fc, own cutoff, dB" 3 1
        ac psrr_100k_db "PSRR at 100 kHz, no mismatch, dB" 1 1
        ac psrr_fc_db "PSRR at fc, no mismatch, dB" 1 1
        ac cmrr_100k_db "CMRR at 100 kHz, no mismatch, dB" 1 1
        ac cmrr_fc_db "CMRR at fc, no mismatch, dB" 1 1
    } {
        lappend rows [concat [list $label] [range_cells $spec $bench $name $digits $scale]]
    }
    table "Extra figures (extracted core), as 1 MHz / 4 MHz range" [concat figure $corners] $rows

    # trim code figures, ac bench
    bench_table "Trim code figures (ac bench, extracted core), as 1 MHz / 4 MHz range" $spec ac {
        fc_ratio_code0 "cutoff at code 0, x nominal" 4
        fc_ratio "cutoff at code 59 (default), x nominal" 4
        fc_ratio_code127 "cutoff at code 127, x nominal" 4
        fc_track_code0_pct "code 0 cutoff against 1/C(code), %" 2
        fc_track_code127_pct "code 127 cutoff against 1/C(code), %" 2
        f0_a_ratio_code0 "biquad A f0 at code 0, x nominal" 4
        f0_a_ratio_code127 "biquad A f0 at code 127, x nominal" 4
        q_a_code0 "biquad A Q at code 0" 3
        q_a_code127 "biquad A Q at code 127" 3
        f0_b_ratio_code0 "biquad B f0 at code 0, x nominal" 4
        f0_b_ratio_code127 "biquad B f0 at code 127, x nominal" 4
        q_b_code0 "biquad B Q at code 0" 3
        q_b_code127 "biquad B Q at code 127" 3
        bw_dev_code0_db "largest deviation from Butterworth up to fc at code 0, dB" 3
        bw_dev_code127_db "largest deviation from Butterworth up to fc at code 127, dB" 3
        range_ratio "fc(1 MHz) / fc(4 MHz) at the default code" 4
    }

    # start-up after enable, main bench
    bench_table "Start-up after enable (main bench, extracted core), as 1 MHz / 4 MHz range" $spec main {
        vbn_settle_us "vbn within 10 mV, us" 2
        xa_settle_us "xa common mode within 10 mV, us" 2
        ya_settle_us "ya common mode within 10 mV, us" 2
        xb_settle_us "xb common mode within 10 mV, us" 2
        yb_settle_us "yb common mode within 10 mV, us" 2
        settle_us "output common mode within 10 mV, us" 2
        cm_overshoot_mv "largest node common-mode overshoot, mV" 0
    }

    # enable low, power-down bench, 4 MHz range
    set rows {}
    foreach {names label digits} {
        idd_off_ua "supply current, iref source off, uA" 3
        idd_ua "supply current, iref source on, uA" 2
        {outp_mv outn_mv} "outp, outn above vss, mV" 3
        vcm_mv "vcm above vss, mV" 3
        {vbn_mv vbnc_mv vbbc_mv} "NMOS gate lines vbn, vbnc, vbbc above vss, largest, mV" 3
        {vbp_off_mv vbpc_off_mv buffer_mp_off_mv buffer_mn_off_mv} "PMOS gate lines vbp, vbpc and the buffer's below vdd, largest, mV" 3
        {xap_mv xan_mv yap_mv yan_mv xbp_mv xbn_mv ybp_mv ybn_mv} "filter nodes, held by leakage only, highest, mV" 1
        driven_slew_uv_us "largest slew of the driven lines in the windows, uV/us" 2
    } {
        set row [list $label]
        foreach corner $corners {
            set values [figures_of [file join $spec powerdown $corner run.log] $names]
            set worst {}
            foreach name $names {
                set value [dict get $values $name]
                if {$worst eq "" || abs($value) > abs($worst)} { set worst $value }
            }
            lappend row [cell $worst $digits]
        }
        lappend rows $row
    }
    table "Enable low (power-down bench, extracted core, 4 MHz range)" [concat figure $corners] $rows

    # node common-mode error against vcm, whole filter's operating point
    set rows {}
    foreach node {xa ya xb yb out} {
        set row [list "$node, mV"]
        foreach corner $corners {
            set found [glob -nocomplain [file join $headroom spec headroom $corner command.log] [file join $headroom spec headroom ${corner}_fc_mhz_* command.log]]
            if {[llength $found] == 0} { error "no headroom run at $corner under $headroom" }
            lappend row [cell [dict get [figures_of [lindex [lsort $found] 0] ${node}_cm_mv] ${node}_cm_mv] 1]
        }
        lappend rows $row
    }
    table "Common-mode error of each node against vcm (headroom bench, whole filter's operating point from the schematics, 4 MHz range)" \
        [concat node $corners] $rows

    # model against transistors
    set rows {}
    foreach corner $corners {
        set row [list $corner]
        foreach fc_mhz {1 4} {
            set values [figures_of [file join $spec model ${corner}_fc_mhz_$fc_mhz command.log] \
                {fc_ratio_model fc_ratio_transistor fc_error_pct}]
            lappend row [cell [dict get $values fc_ratio_model] 4] [cell [dict get $values fc_ratio_transistor] 4] \
                [cell [dict get $values fc_error_pct] 2]
        }
        lappend rows $row
    }
    table "Model cutoff against the transistors (model bench)" \
        {corner "model, 1 MHz" "transistors, 1 MHz" "error, %" "model, 4 MHz" "transistors, 4 MHz" "error, %"} $rows

    # model records at tt
    set summary [dict create]
    foreach line [split [string trim [::meas::slurp [file join $records summary.txt]]] \n] {
        if {[llength $line] != 2} { error "summary.txt: '$line'" }
        dict set summary [lindex $line 0] [::meas::number [lindex $line 1] "summary [lindex $line 0]"]
    }
    set rows {}
    foreach {key label digits source} {
        thd_200mvpp_transistor_dbc "THD at 200 mVpp out, fc/5, dBc" 2 "transistors, extracted core"
        thd_200mvpp_model_dbc "THD at 200 mVpp out, fc/5, dBc" 2 model
        thd_1pct_out_vpp "output at 1% THD, Vpp differential" 3 model
        im3_dbc "IM3, two tones of 114 mVpp in at 0.45 and 0.55 fc, dBc" 2 model
        oip3_vpp "output IP3, Vpp differential" 2 model
        noise_uvrms "input-referred noise over 1 kHz to fc, uVrms" 1 "transistors, extracted core"
        dynamic_range_db "dynamic range, dB" 1 "model and transistors"
    } {
        lappend rows [list $label [cell [dict get $summary ${key}_1] $digits] [cell [dict get $summary ${key}_4] $digits] $source]
    }
    table "Figures at tt from the model records" {figure "1 MHz" "4 MHz" source} $rows
} message]} {
    puts stderr "datasheet_tables: $message"
    exit 1
}
