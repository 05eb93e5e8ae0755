# Decks of the model bench: the unit's sweeps, the filter's node admittances, the
# disabled filter, all at the corner that $SIGNOFF_HEADER sets

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::modeldecks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# A copy of subcircuit CELL from TEXT, renamed, with its internal nodes xp and xn
# brought out as two more ports
proc ::modeldecks::open_nodes {text cell name} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$start < 0} { error "no subcircuit $cell" }
    set header [lindex $lines $start]
    set at [expr {$start + 1}]
    while {[string index [lindex $lines $at] 0] eq "+"} {
        append header " " [string range [lindex $lines $at] 1 end]
        incr at
    }
    set body {}
    for {} {$at < [llength $lines]} {incr at} {
        set line [lindex $lines $at]
        if {[regexp -nocase {^\.ends} $line]} { break }
        lappend body $line
    }
    if {$at >= [llength $lines]} { error "subcircuit $cell has no .ends" }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    foreach node {xp xn} {
        if {[lsearch -exact $ports $node] >= 0} { error "$cell already has a port $node" }
        if {![regexp "(^|\\s)${node}(\\s|\$)" [join $body \n]]} { error "$cell has no node $node" }
    }
    return ".subckt $name [join $ports] xp xn\n[join $body \n]\n.ends $name\n"
}

proc ::modeldecks::supply {range enable} {
    set range_level [expr {$range ? "{vdd}" : "0"}]
    set enable_level [expr {$enable ? "{vdd}" : "0"}]
    return "vdd vdd 0 {vdd}
iref vdd iref 10u
venable enable_drive 0 $enable_level
renable enable_drive enable 1k
vrange range_drive 0 $range_level
rrange range_drive range 1k
xbias iref enable vcm vbn vbnc vbp vbpc vbbc vdd 0 bias
"
}

proc ::modeldecks::preamble {title header netlist levels} {
    set text "* $title\n.include $header\n.include $netlist\n"
    foreach level $levels { append text ".include $level\n" }
    return $text
}

# One gm_unit: differential input swept with the outputs held at vcm, then the
# differential output swept with the input at vcm, then the phase of its Gm at
# each range's nominal cutoff. Current into each output is taken from the sense
# source that holds it. CELL is the unit's subcircuit: gm_unit, gm_unit_b or gm_unit_g1.
proc ::modeldecks::unit {header netlist levels range vsweep step vout {cell gm_unit}} {
    set text [preamble "lazgmc model: unit sweeps" $header $netlist $levels]
    append text [supply $range 1]
    append text "
vdiff d 0 dc 0 ac 1
vdrive o 0 dc 0
ehold hold 0 vcm 0 1
einp inp hold d 0 0.5
einn inn hold d 0 -0.5
eoutp outp_drive hold o 0 0.5
eoutn outn_drive hold o 0 -0.5
vsensep outp_drive outp dc 0
vsensen outn_drive outn dc 0
xunit inp inn outp outn vcm vbn vbnc vbp vbpc vdd 0 $cell

.control
set num_threads=1
set wr_singlescale
op
let vcm_v = v(vcm)
print vcm_v
dc vdiff -$vsweep $vsweep $step
let id = -(i(vsensep) - i(vsensen))
wrdata unit_curve.dat id
dc vdrive -$vout $vout $step
let io = -(i(vsensep) - i(vsensen))
wrdata unit_gout.dat io
ac lin 1 1e6 1e6
let unit_phase_1mhz_deg = 180 / pi * cph(-(i(vsensep) - i(vsensen)))
print unit_phase_1mhz_deg
ac lin 1 4e6 4e6
let unit_phase_4mhz_deg = 180 / pi * cph(-(i(vsensep) - i(vsensen)))
print unit_phase_4mhz_deg
.endc
.end
"
    return $text
}

# The whole filter with every node's differential voltage held by a floating source.
# Driving one source at a time gives that node's admittance with the others held:
# its two sides swing by +-1/2, so each side's capacitance is 2 Im(I) / w and its
# conductance 2 Re(I), where I is the current that the source drives into the p side.
# With BUFFER set, the deck also sweeps the buffer from node yb for its gain and bandwidth.
# CODE, when given, drives the trim pins in place of the default code. SPOTS lists
# more frequencies at which the x nodes' conductances are printed (g_xa_2mhz, ...).
proc ::modeldecks::nodes {header netlist levels opened range frequency {buffer 0} {code ""} {spots {}}} {
    set text [preamble "lazgmc model: node admittances" $header $netlist $levels]
    append text ".include $opened\n"
    append text [supply $range 1]
    set setting [expr {$code eq "" ? "" : " code=$code"}]
    append text "
ehold inp 0 vcm 0 1
eholdn inn 0 vcm 0 1
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code$setting
xa inp inn yap yan range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd 0 xap xan biquad_a_nodes
xb yap yan ybp ybn range trim6 trim5 trim4 trim3 trim2 trim1 trim0 vcm vbn vbnc vbp vbpc vdd 0 xbp xbn biquad_b_nodes
xbuf ybp ybn outp outn outp outn vbn vbbc enable vdd 0 buffer
xcload outp outn cap_cmim w=25.77u l=25.77u m=1
vxa xap xan dc 0 ac 0
vya yap yan dc 0 ac 0
vxb xbp xbn dc 0 ac 0
vyb ybp ybn dc 0 ac 0

.control
set num_threads=1
op
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print vcm_v out_cm_v
"
    foreach node {xa ya xb yb} {
        append text "alter v$node acmag=1
ac lin 1 $frequency $frequency
let c_$node = -2 * imag(i(v$node)) / (2 * pi * $frequency)
let g_$node = -2 * real(i(v$node))
print c_$node g_$node
alter v$node acmag=0
"
    }
    foreach spot $spots {
        set tag [format %gmhz [expr {$spot / 1e6}]]
        foreach node {xa xb} {
            append text "alter v$node acmag=1
ac lin 1 $spot $spot
let g_${node}_$tag = -2 * real(i(v$node))
print g_${node}_$tag
alter v$node acmag=0
"
        }
    }
    if {$buffer} {
        append text "alter vyb acmag=1
ac dec 40 10k 2g
let follower = vdb(outp, outn)
meas ac buf_gain_db find follower at=10k
let buf_corner = buf_gain_db - 3
meas ac buf_bw_hz when follower=buf_corner fall=1
"
    }
    append text ".endc\n.end\n"
    return $text
}

# The filter disabled: where its outputs and vcm sit
proc ::modeldecks::disabled {header netlist levels} {
    set text [preamble "lazgmc model: disabled filter" $header $netlist $levels]
    append text [supply 0 0]
    append text "
ecm cm 0 vcm 0 1
rsp cm inp 500
rsn cm inn 500
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_code
xdut inp inn outp outn vcm range trim6 trim5 trim4 trim3 trim2 trim1 trim0 enable iref vdd 0 lazgmc
xcload outp outn cap_cmim w=25.77u l=25.77u m=1

.control
set num_threads=1
op
let off_p_v = v(outp)
let off_n_v = v(outn)
let off_vcm_v = v(vcm)
print off_p_v off_n_v off_vcm_v
.endc
.end
"
    return $text
}

# Runs a deck in FOLDER; returns its log, or fails on any ngspice error. An operating
# point that needed the transient fallback fails too, unless FALLBACK is "allowed".
proc ::modeldecks::run {folder name text {fallback refused}} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set log [file join $folder $name.log]
    set notes [file join $folder $name.err]
    set here [pwd]
    cd $folder
    # ngspice's notes go to stderr, which would otherwise break into printed lines
    set failed [catch {exec ngspice -b $deck > $log 2> $notes << ""}]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    set handle [open $notes]
    set messages [read $handle]
    close $handle
    if {$failed || [regexp -line -nocase {^error\b.*$|^.*(simulation\(s\) aborted|no such vector|timestep too small).*$} "$output\n$messages" line]} {
        if {![info exists line]} { set line "ngspice exited with an error" }
        error "$name: $line (see $log)"
    }
    if {[regexp -line -nocase {^.*transient op.*$} "$output\n$messages" line]} {
        if {$fallback ne "allowed"} { error "$name: $line (see $log)" }
        puts stderr "model: $name reached its operating point only through the transient fallback"
    }
    return $output
}

# "name = value" lines that ngspice printed
proc ::modeldecks::printed {output names label} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> text]} {
            error "$label: ngspice printed no $name"
        }
        dict set values $name [::meas::number $text "$label $name"]
    }
    return $values
}
