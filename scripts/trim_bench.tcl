# Trim bench: production search at 27 C typical in fast mode, code held at the corner
#
# The search bisects the trim code on the residue gain of the amplify network from a .ac at
# 27 C typical, shifted onto the transient residue gain at code 32. A transient then measures
# the held code at the corner. The .ac is cheap for all 64 codes, and the shift carries what it
# cannot see (sampling, charge injection, large-signal gain), which hardly depends on the code.

set here [file dirname [info script]]
source [file join $here spice_run.tcl]
source [file join $here trim_search.tcl]

set dir [spice::env SIGNOFF_DIR]
set netlist [spice::env SIGNOFF_NETLIST]
set corner_header [spice::read_file [spice::env SIGNOFF_HEADER]]
set typical_header [spice::typical_header $corner_header]

# Transient residue gain, once for each header and code
proc transient_gain {header code} {
    global dir netlist measured
    set key [list $header $code]
    if {![info exists measured($key)]} {
        set deck [spice::deck benches/trim_gain.sp $header $netlist]
        set deck [string map [list ".param code = 32" ".param code = $code"] $deck]
        set name gain_[array size measured]_code$code
        set measured($key) [spice::figure [spice::run $dir $name $deck] gain]
    }
    return $measured($key)
}

# Residue gain of all 64 codes from one .ac session, once for each header
proc ac_gains {header name} {
    global dir netlist
    spice::run $dir $name [spice::deck benches/trim_ac.sp $header $netlist]
    return [trim::read_gains [file join $dir gains.dat]]
}

proc shifted_gain {gains shift code} {
    return [expr {[lindex $gains $code] + $shift}]
}

# Production search at typical
set typical_gains [ac_gains $typical_header gains_typical]
set shift [expr {[transient_gain $typical_header 32] - [lindex $typical_gains 32]}]
set found [trim::search [list shifted_gain $typical_gains $shift]]
set code [dict get $found code]
if {[dict get $found status] ne "bracketed"} {
    puts "trim search: [dict get $found status], code $code"
}

# Held code, untrimmed gain and the trim range at the corner
set held [transient_gain $corner_header $code]
set untrimmed [transient_gain $corner_header 32]
if {$corner_header eq $typical_header} {
    set gains $typical_gains
} else {
    set gains [ac_gains $corner_header gains_corner]
}
lassign [trim::span_step $gains] span step

puts "trim_code = $code"
puts [format "untrimmed_error_pct = %.5f" [expr {abs($untrimmed - 2.0) / 2.0 * 100}]]
puts [format "trimmed_error_pct = %.5f" [expr {abs($held - 2.0) / 2.0 * 100}]]
puts [format "span_pct = %.5f" $span]
puts [format "step_pct = %.5f" $step]
