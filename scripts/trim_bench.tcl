# Trim bench: production search at 27 C typical in fast mode, code held at the corner

set here [file dirname [info script]]
source [file join $here spice_run.tcl]
source [file join $here trim_search.tcl]

set dir [spice::env SIGNOFF_DIR]
set netlist [spice::env SIGNOFF_NETLIST]
set corner_header [spice::read_file [spice::env SIGNOFF_HEADER]]
set typical_header [spice::typical_header $corner_header]

# One transient a code and header; the search and the held code share results where they coincide
proc residue_gain {header code} {
    global dir netlist measured
    set key [list $header $code]
    if {[info exists measured($key)]} {
        return $measured($key)
    }
    set deck [spice::deck benches/trim_gain.sp $header $netlist]
    set deck [string map [list ".param code = 32" ".param code = $code"] $deck]
    set name gain_[llength [array names measured]]_code$code
    set log [spice::run $dir $name $deck]
    set measured($key) [spice::figure $log gain]
    return $measured($key)
}

set found [trim::search [list residue_gain $typical_header]]
set code [dict get $found code]
set held [residue_gain $corner_header $code]
set untrimmed [residue_gain $corner_header 32]

# Span and steps of all 64 codes at the corner, from one .ac session
spice::run $dir gains_ac [spice::deck benches/trim_ac.sp $corner_header $netlist]
set gains [trim::read_gains [file join $dir gains.dat]]
lassign [trim::span_step $gains] span step

puts "trim_code = $code"
puts [format "untrimmed_error_pct = %.5f" [expr {abs($untrimmed - 2.0) / 2.0 * 100}]]
puts [format "trimmed_error_pct = %.5f" [expr {abs($held - 2.0) / 2.0 * 100}]]
puts [format "span_pct = %.5f" $span]
puts [format "step_pct = %.5f" $step]
