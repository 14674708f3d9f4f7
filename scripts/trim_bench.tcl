# Trim bench: production search at 27 C typical in fast mode, code held at the corner
#
# The search bisects the trim code on .ac gains of the amplify network at 27 C typical, shifted
# onto the transient residue gain at code 32, and simulates only the codes that it visits. The
# shift carries what the .ac cannot see (sampling, charge injection, large-signal gain), which
# hardly depends on the code. At the corner one transient gives the code-32 and the held-code
# gains, TRIM changing between the two pairs of conversions, and one .ac session gives all 64
# codes for the span and the step. Each .ac fixture first solves its operating point once, and
# every later session starts from it.

set here [file dirname [info script]]
source [file join $here spice_run.tcl]
source [file join $here trim_search.tcl]

set dir [spice::env SIGNOFF_DIR]
set netlist [spice::env SIGNOFF_NETLIST]
set corner_header [spice::read_file [spice::env SIGNOFF_HEADER]]
set typical_header [spice::typical_header $corner_header]
set runs 0
set nodesets {}

proc next_name {stem} {
    global runs
    incr runs
    return ${stem}_$runs
}

# Transient residue gains of one or two codes, from one run
proc transient_gains {header codes} {
    global dir netlist
    set deck [spice::deck benches/trim_gain.sp $header $netlist]
    set deck [spice::set_param $deck code [lindex $codes 0]]
    set deck [spice::set_param $deck next_code [lindex $codes end]]
    set deck [spice::set_param $deck pairs [llength $codes]]
    set log [spice::run $dir [next_name gain_[join $codes _]] $deck]
    set gains [list [spice::figure $log gain]]
    if {[llength $codes] > 1} {
        lappend gains [spice::figure $log next_gain]
    }
    return $gains
}

# .ac fixture for a header, with the operating point of its first run as .nodeset lines
# The trim element bottom plates and trim lines move with the code, and the C2 bottom plates and
# DAC lines with the DAC state, so they are left free.
proc ac_deck {header} {
    global dir netlist nodesets
    set deck [spice::deck benches/trim_ac.sp $header $netlist]
    set deck [spice::set_param $deck states [expr {[spice::is_sample $header] ? 2 : 1}]]
    if {![dict exists $nodesets $header]} {
        set name [next_name op]
        set path [file join $dir $name.nodes]
        file delete [file join $dir op_nodes.txt]
        spice::run $dir $name [spice::set_param $deck sweep 0]
        file rename -force [file join $dir op_nodes.txt] $path
        dict set nodesets $header [spice::nodesets $path {(^|\.)e\d+$|^t\d+$|^d[pm]b?$|(^|\.)b2[pn]$}]
    }
    return [spice::before_control $deck [dict get $nodesets $header]]
}

# .ac gains of codes first to last from one session, as a dict of code and gain
proc ac_gains {header first last} {
    global dir
    set deck [ac_deck $header]
    set deck [spice::set_param $deck code $first]
    set deck [spice::set_param $deck last_code $last]
    set name [next_name ac_$first]
    set path [file join $dir $name.dat]
    file delete [file join $dir gains.dat]
    spice::run $dir $name $deck
    file rename -force [file join $dir gains.dat] $path
    set gains {}
    set code $first
    foreach gain [trim::read_gains $path $first [expr {$last - $first + 1}]] {
        dict set gains $code $gain
        incr code
    }
    return $gains
}

# Shifted .ac gain at typical, one session for each code that the search visits
proc typical_gain {code} {
    global typical_ac typical_header shift
    if {![dict exists $typical_ac $code]} {
        dict set typical_ac $code [dict get [ac_gains $typical_header $code $code] $code]
    }
    return [expr {[dict get $typical_ac $code] + $shift}]
}

# Span and step at the corner from an .ac of every code, which at typical also serves the search
# A mismatch sample in slow mode is judged on its trimmed gain alone, so it skips them.
set sample [spice::is_sample $corner_header]
set slow [spice::header_param $corner_header slow]
set typical_ac {}
if {!$sample || $slow == 0} {
    set corner_ac [ac_gains $corner_header 0 63]
    if {$corner_header eq $typical_header} {
        set typical_ac $corner_ac
    }
    lassign [trim::span_step [dict values $corner_ac]] span step
    puts [format "span_pct = %.5f" $span]
    puts [format "step_pct = %.5f" $step]
}

# Production search at typical
# At typical conditions the same transient also takes code 33 in its second pair, the code that
# the search picked on the nominal run and on five of the six samples of the CI run of
# 2026-12-21, so a second transient is needed only when the search picks another code.
set likely 33
if {$corner_header eq $typical_header} {
    lassign [transient_gains $typical_header [list 32 $likely]] typical_32 typical_likely
} else {
    set typical_32 [lindex [transient_gains $typical_header 32] 0]
}
set shift 0.0
set shift [expr {$typical_32 - [typical_gain 32]}]
set found [trim::search typical_gain]
set code [dict get $found code]
if {[dict get $found status] ne "bracketed"} {
    puts "trim search: [dict get $found status], code $code"
}

# Code 32 and the held code at the corner
# The held code goes second, because at -40 C the first pair of conversions still drifts by tens
# of uV from power-up.
if {$corner_header eq $typical_header} {
    set untrimmed $typical_32
    if {$code == 32} {
        set held $typical_32
    } elseif {$code == $likely} {
        set held $typical_likely
    } else {
        set held [lindex [transient_gains $corner_header $code] 0]
    }
} else {
    lassign [transient_gains $corner_header [list 32 $code]] untrimmed held
}

puts "trim_code = $code"
puts [format "untrimmed_error_pct = %.5f" [expr {abs($untrimmed - 2.0) / 2.0 * 100}]]
puts [format "trimmed_error_pct = %.5f" [expr {abs($held - 2.0) / 2.0 * 100}]]
