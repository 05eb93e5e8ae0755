#!/usr/bin/env tclsh
# The datasheet's plots, from the files of the last sign-off run (build/signoff/lazgmc)
# and of `make model-records` (build/records/model), drawn by gnuplot into doc/

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root meas common.tcl]
source [file join $root meas noise.tcl]

set spec [file join build signoff lazgmc spec]
set records [file join build records model]
set work [file join build datasheet]
file mkdir $work
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc need {path what} {
    if {![file exists $path]} { error "$path is missing: $what" }
    return $path
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc gnuplot {name script} {
    global work
    write [file join $work $name.gp] $script
    if {[catch {exec gnuplot [file join $work $name.gp] 2>@1} message]} { error "gnuplot $name: $message" }
    puts "doc/$name.png"
}

set style "set terminal pngcairo size 640,420 font 'sans,9' noenhanced\nset grid\nset key outside right\nset format x '%g'\n"

if {[catch {
    # magnitude response, both ranges, five corners
    set lines {}
    foreach fc_mhz {1 4} {
        foreach corner $corners {
            set path [need [file join $spec ac ${corner}_fc_mhz_$fc_mhz response.dat] "run signoff run signoff/lazgmc.toml first"]
            ::meas::read_table $path
            lappend lines "'$path' using 1:2 with lines title '$corner, $fc_mhz MHz'"
        }
    }
    gnuplot response "$style
set output 'doc/response.png'
set logscale x
set xrange \[1e5:5e7\]
set yrange \[-80:5\]
set xlabel 'frequency, Hz'
set ylabel 'gain, dB'
set title 'Magnitude response (transistors, extracted core)'
plot [join $lines {, }]
"

    # offset histogram of the tt mismatch samples
    set values {}
    foreach folder [lsort -dictionary [glob -nocomplain [file join $spec offset tt_fc_mhz_1_sample_*]]] {
        set log [::meas::slurp [file join $folder run.log]]
        if {![regexp -line {^vos_mv\s*=\s*(\S+)} $log -> text]} { error "$folder: no vos_mv" }
        lappend values [::meas::number $text "$folder vos_mv"]
    }
    if {[llength $values] != 30} { error "found [llength $values] offset samples at tt, expected 30" }
    write [file join $work offset.dat] [join $values \n]\n
    gnuplot offset_histogram "$style
set output 'doc/offset_histogram.png'
set key off
set boxwidth 0.9
set style fill solid 0.5
bin(x) = 1.0 * floor(x / 1.0) + 0.5
set xlabel 'input-referred offset, mV (1 mV bins)'
set ylabel 'samples'
set title 'Offset, 30 mismatch samples at tt, 1 MHz range (transistors, extracted core)'
plot '$work/offset.dat' using (bin(\$1)):(1.0) smooth frequency with boxes
"

    # THD against output amplitude, model, with the transistor points at 200 mVpp
    set points {}
    foreach fc_mhz {1 4} {
        need [file join $records thd_$fc_mhz.dat] "run make model-records first"
        set log [::meas::slurp [need [glob -nocomplain [file join $spec thd tt_fc_mhz_$fc_mhz run.log]] "the thd bench at tt"]]
        set fourier [need [file join $spec thd tt_fc_mhz_$fc_mhz fourier.txt] "the thd bench at tt"]
        if {![regexp -line {^out_vpp\s*=\s*(\S+)} $log -> vpp]} { error "thd at tt: no out_vpp" }
        lappend points "[::meas::number $vpp out_vpp] [exec tclsh meas/thd.tcl thd=$fourier | sed {s/^thd = //}]"
    }
    write [file join $work thd_transistor.dat] [join $points \n]\n
    gnuplot thd_amplitude "$style
set output 'doc/thd_amplitude.png'
set logscale x
set xlabel 'output, Vpp differential'
set ylabel 'THD at fc/5, dBc'
set title 'THD against amplitude at tt (model lines, transistor points)'
plot '$records/thd_1.dat' using 2:3 with linespoints title 'model, 1 MHz', \\
     '$records/thd_4.dat' using 2:3 with linespoints title 'model, 4 MHz', \\
     '$work/thd_transistor.dat' every ::0::0 using 1:2 with points pt 7 ps 1.5 title 'transistors, 1 MHz', \\
     '$work/thd_transistor.dat' every ::1::1 using 1:2 with points pt 5 ps 1.5 title 'transistors, 4 MHz', \\
     -40 with lines dt 2 title '1%'
"

    # input-referred noise density at tt, 1 MHz range
    set noise [need [file join $spec noise tt_fc_mhz_1 noise.dat] "the noise bench at tt"]
    ::noise::read_density $noise
    gnuplot noise_density "$style
set output 'doc/noise_density.png'
set key off
set logscale xy
set xlabel 'frequency, Hz'
set ylabel 'input-referred noise, nV/rtHz'
set title 'Input-referred noise density at tt, 1 MHz range (transistors, extracted core)'
plot '$noise' using 1:(\$2 * 1e9) with lines
"
} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
