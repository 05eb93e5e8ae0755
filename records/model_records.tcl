#!/usr/bin/env tclsh
# Long records on the model at tt: THD against amplitude, two tones, a long spectrum
# with the blocker, range and enable events with a tone, and the dynamic range.
# Writes build/records/model/records.rst (tables for doc/records.rst) and data files.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root meas common.tcl]
source [file join $root meas spectrum.tcl]
source [file join $root model icarus.tcl]

set out [file join $root build records model]
file delete -force $out
file mkdir $out

proc say {text} { puts $text; flush stdout }

# figures of the one run line that `signoff sim` printed for BENCH at CORNER and fc_mhz
proc run_figures {output bench corner fc_mhz} {
    set pattern "^$bench $corner fc_mhz=${fc_mhz}(\\.0)?: (.*)$"
    if {![regexp -line $pattern $output -> - text]} { error "no figures of $bench at $corner, fc_mhz=$fc_mhz" }
    set figures [dict create]
    foreach pair [split $text ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} { error "$bench: cannot read '$pair'" }
        dict set figures $name [::meas::number $value "$bench $name"]
    }
    return $figures
}

# the model's parameters and the transistor figures, from the model bench at tt
say "model bench at tt"
set bench_out [file join $out signoff]
set output [exec signoff sim signoff/lazgmc.toml model --corner tt --out $bench_out 2>@1]
set transistor [dict create]
set params [dict create]
foreach range {0 1} fc_mhz {1 4} {
    dict set transistor $range [run_figures $output model tt $fc_mhz]
    set found [glob -nocomplain [file join $bench_out spec model tt_fc_mhz_$fc_mhz* lazgmc.params]]
    if {[llength $found] != 1} { error "no parameter file of the model bench at tt, fc_mhz=$fc_mhz" }
    file copy -force [lindex $found 0] [file join $out lazgmc_$fc_mhz.params]
    dict set params $range [file join $out lazgmc_$fc_mhz.params]
}

proc tone_run {name range settings} {
    global out params
    ::model::figures [::model::simulate [file join $::root model tb_tone.sv] [file join $out $name] \
        [dict merge [dict create PARAM_FILE [dict get $params $range] RANGE $range] $settings]]
}

set rst {}
set summary {}
proc table {title header rows} {
    global rst
    lappend rst $title "" ".. list-table::" "   :header-rows: 1" ""
    set first 1
    foreach row [concat [list $header] $rows] {
        set lead "   * - "
        foreach cell $row {
            lappend rst "$lead$cell"
            set lead "     - "
        }
    }
    lappend rst ""
}

# THD against amplitude at fc/5, up to the 1% point
set onepercent [dict create]
foreach range {0 1} fc_mhz {1 4} {
    set fc [expr {$fc_mhz * 1e6}]
    set ftone [expr {$fc / 5}]
    set rows {}
    set previous {}
    set data [open [file join $out thd_$fc_mhz.dat] w]
    foreach amplitude {0.02 0.04 0.057 0.08 0.114 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 1.0 1.2} {
        say "thd $fc_mhz MHz, input $amplitude V peak"
        set figures [tone_run thd_${fc_mhz}_$amplitude $range [dict create AMPLITUDE $amplitude FREQ $ftone \
            SETTLE_US [expr {12.0 / $fc_mhz}] WINDOW_US [expr {1e6 / $ftone}]]]
        set vpp [expr {2 * [dict get $figures fundamental_v]}]
        set thd [dict get $figures thd_dbc]
        puts $data [format "%.6g %.6g %.3f" [expr {2 * $amplitude}] $vpp $thd]
        lappend rows [list [format %.3f [expr {2 * $amplitude}]] [format %.4f $vpp] [format %.2f $thd] \
            [format %.2f [dict get $figures h3_dbc]] [format %.2f [dict get $figures h5_dbc]]]
        if {$thd > -40.0} {
            if {$previous eq ""} { error "THD is above 1% already at the smallest amplitude" }
            lassign $previous vpp_low thd_low
            set at [expr {exp(log($vpp_low) + (-40.0 - $thd_low) / ($thd - $thd_low) * (log($vpp) - log($vpp_low)))}]
            dict set onepercent $range $at
            break
        }
        set previous [list $vpp $thd]
    }
    close $data
    if {![dict exists $onepercent $range]} { error "THD stays under 1% up to 2.4 Vpp in, $fc_mhz MHz range" }
    set note [dict get $transistor $range]
    table "THD at fc/5 against amplitude, $fc_mhz MHz range (model; the transistors read\
[format %.2f [dict get $note thd_dbc_transistor]] dBc at 200 mVpp, the model\
[format %.2f [dict get $note thd_dbc_model]] dBc)" \
        {"input, Vpp differential" "output, Vpp differential" "THD, dBc" "H3, dBc" "H5, dBc"} $rows
    lappend rst "1% THD at [format %.3f [dict get $onepercent $range]] Vpp differential at the output\
(interpolated on log amplitude)." ""
    lappend summary "thd_1pct_out_vpp_$fc_mhz [dict get $onepercent $range]"
    lappend summary "thd_200mvpp_model_dbc_$fc_mhz [dict get $transistor $range thd_dbc_model]"
    lappend summary "thd_200mvpp_transistor_dbc_$fc_mhz [dict get $transistor $range thd_dbc_transistor]"
}

# two tones at 0.45 fc and 0.55 fc, third-order products at 0.35 fc and 0.65 fc
set rows {}
foreach range {0 1} fc_mhz {1 4} {
    set fc [expr {$fc_mhz * 1e6}]
    foreach amplitude {0.057 0.114 0.2} {
        say "two tones $fc_mhz MHz, $amplitude V peak each"
        set figures [tone_run im3_${fc_mhz}_$amplitude $range [dict create AMPLITUDE $amplitude \
            FREQ [expr {0.45 * $fc}] AMPLITUDE2 $amplitude FREQ2 [expr {0.55 * $fc}] \
            SETTLE_US [expr {12.0 / $fc_mhz}] WINDOW_US [expr {20.0 / $fc_mhz}] HARMONICS 3]]
        set tone [dict get $figures fundamental_v]
        set im3 [expr {max([dict get $figures im3_low_dbc], [dict get $figures im3_high_dbc])}]
        set ip3 [expr {2 * $tone * pow(10, -$im3 / 40.0)}]
        if {$amplitude == 0.057} {
            lappend summary "im3_dbc_$fc_mhz [expr {max([dict get $figures im3_low_dbc], [dict get $figures im3_high_dbc])}]"
            lappend summary "oip3_vpp_$fc_mhz $ip3"
        }
        lappend rows [list $fc_mhz [format %.3f [expr {2 * $amplitude}]] [format %.4f [expr {2 * $tone}]] \
            [format %.2f [dict get $figures im3_low_dbc]] [format %.2f [dict get $figures im3_high_dbc]] [format %.2f $ip3]]
    }
}
table "Two tones at 0.45 fc and 0.55 fc (model)" \
    {"range, MHz" "each tone in, Vpp" "each tone out, Vpp" "IM3 at 0.35 fc, dBc" "IM3 at 0.65 fc, dBc" "output IP3, Vpp (extrapolated)"} $rows

# long spectrum: tone at fc/5 and blocker at 8 fc, 200 mVpp each, 16384 points over 160 / fc
set rows {}
set count 16384
foreach range {0 1} fc_mhz {1 4} {
    set fc [expr {$fc_mhz * 1e6}]
    set window [expr {160.0 / $fc}]
    set sample [expr {$window / $count}]
    set tstep_ns [expr {$sample / 10 * 1e9}]
    set settle_us [expr {12.0 / $fc_mhz}]
    say "spectrum $fc_mhz MHz"
    set capture [file join $out spectrum_$fc_mhz.txt]
    ::model::simulate [file join $root model tb_capture.sv] [file join $out spectrum_$fc_mhz] [dict create \
        PARAM_FILE [dict get $params $range] OUT_FILE $capture RANGE $range TSTEP_NS $tstep_ns DECIMATE 10 \
        AMPLITUDE 0.1 FREQ [expr {$fc / 5}] AMPLITUDE2 0.1 FREQ2 [expr {8 * $fc}] \
        CAPTURE_US $settle_us STOP_US [expr {$settle_us + $window * 1e6 + 10 * $sample * 1e6}]]
    set values [lrange [dict get [::spectrum::read_capture $capture] values] 0 [expr {$count - 1}]]
    set bins [::spectrum::amplitudes $values]
    set tone_bin 32
    set blocker_bin 1280
    set band_bin 160
    set tone [lindex $bins $tone_bin]
    set spur 0.0
    set spur_bin 0
    set wide 0.0
    set wide_bin 0
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {$k == $tone_bin || $k == $blocker_bin} { continue }
        set level [lindex $bins $k]
        if {$k <= $band_bin && $level > $spur} { set spur $level; set spur_bin $k }
        if {$level > $wide} { set wide $level; set wide_bin $k }
    }
    set data [open [file join $out spectrum_$fc_mhz.dat] w]
    for {set k 1} {$k < [llength $bins]} {incr k} {
        puts $data [format "%.6g %.6g" [expr {$k / $window}] [lindex $bins $k]]
    }
    close $data
    set resolution [expr {1.0 / $window}]
    lappend rows [list $fc_mhz [format %.3f [expr {20 * log10($tone / 0.1)}]] \
        [format %.2f [expr {20 * log10([lindex $bins $blocker_bin] / 0.1)}]] \
        [format "%.2f at %.3g MHz" [expr {20 * log10($spur / $tone)}] [expr {$spur_bin * $resolution / 1e6}]] \
        [format "%.2f at %.3g MHz" [expr {20 * log10($wide / $tone)}] [expr {$wide_bin * $resolution / 1e6}]]]
}
table "Tone at fc/5 and blocker at 8 fc together, 200 mVpp each, 16384 points over 160 / fc (model)" \
    {"range, MHz" "tone gain, dB" "blocker gain, dB" "largest other line below fc, dBc" "largest other line up to 51 fc, dBc"} $rows

# range change and enable toggle with a 200 mVpp tone at 200 kHz
say "range and enable events"
set capture [file join $out events.txt]
set events {30 60 90 100}
::model::simulate [file join $root model tb_capture.sv] [file join $out events] [dict create \
    PARAM_FILE [dict get $params 0] OUT_FILE $capture RANGE 0 TSTEP_NS 0.25 DECIMATE 20 \
    AMPLITUDE 0.1 FREQ 2e5 CAPTURE_US 0 STOP_US 130 \
    RANGE_AT1_US 30 RANGE_AT2_US 60 DISABLE_AT_US 90 ENABLE_AT_US 100]
set periods [::spectrum::per_period [::spectrum::read_capture $capture] 2e5]
set rows {}
foreach event {0 30 60 90 100} until {30 60 90 100 130} what {"enable, 1 MHz range" "range to 4 MHz" "range to 1 MHz" "enable low" "enable high"} {
    lassign [::spectrum::settle_time $periods [expr {$event * 1e-6}] [expr {$until * 1e-6}] 0.001] settled final
    lappend rows [list $event $what [format %.4f [expr {2 * $final}]] \
        [expr {$settled < 0 ? "not within 1 mV" : [format %.0f [expr {$settled * 1e6}]]}]]
}
table "Range and enable events with a 200 mVpp tone at 200 kHz in, parameters of the 1 MHz run (model)" \
    {"event at, us" "event" "output after, Vpp" "settled within 1 mV peak by the end of period, us"} $rows

# dynamic range: the 1% THD amplitude against the input-referred noise over each band
say "noise at tt"
set noise_config [file join $out noise_band.toml]
set deck [::meas::slurp [file join $root benches noise.sp]]
if {[string first "dec 20 1k 1meg" $deck] < 0} { error "benches/noise.sp: no 'dec 20 1k 1meg' sweep to widen" }
set handle [open [file join $out noise_band.sp] w]
puts -nonewline $handle [string map {"dec 20 1k 1meg" "dec 20 1k 5meg"} $deck]
close $handle
set handle [open $noise_config w]
puts $handle "# made by records/model_records.tcl: the noise bench swept to 5 MHz, integrated over 1 kHz to 4 MHz"
puts $handle "include = \"signoff/lazgmc.toml\""
puts $handle "\[\[bench\]\]\nname = \"noise_band\"\ndeck = \"build/records/model/noise_band.sp\""
puts $handle "post = \"tclsh meas/noise.tcl -band 1e3 4e6 vn_band_uvrms=noise.dat\""
close $handle
set noise1 [run_figures [exec signoff sim signoff/lazgmc.toml noise --corner tt --out [file join $out noise_1] 2>@1] noise tt 1]
set noise4 [run_figures [exec signoff sim $noise_config noise_band --corner tt --at fc_mhz=4 --out [file join $out noise_4] 2>@1] noise_band tt 4]
set rows {}
foreach range {0 1} fc_mhz {1 4} vn [list [dict get $noise1 vn_uvrms] [dict get $noise4 vn_band_uvrms]] band {"1 kHz to 1 MHz" "1 kHz to 4 MHz"} {
    set gain [expr {pow(10, [dict get $transistor $range gain_db_transistor] / 20.0)}]
    set signal_rms [expr {[dict get $onepercent $range] / $gain / (2 * sqrt(2))}]
    set dynamic [expr {20 * log10($signal_rms / ($vn * 1e-6))}]
    lappend rows [list $fc_mhz $band [format %.1f $vn] [format %.3f [expr {[dict get $onepercent $range] / $gain}]] \
        [format %.1f $dynamic]]
    lappend summary "noise_uvrms_$fc_mhz $vn" "dynamic_range_db_$fc_mhz $dynamic"
}
table "Dynamic range at tt: input at 1% THD (model) against the input-referred noise (transistors, extracted core)" \
    {"range, MHz" "noise band" "noise, uVrms" "input at 1% THD, Vpp differential" "dynamic range, dB"} $rows

set handle [open [file join $out summary.txt] w]
puts $handle [join $summary \n]
close $handle
set handle [open [file join $out records.rst] w]
puts $handle [join $rst \n]
close $handle
say "tables in [file join $out records.rst]"
