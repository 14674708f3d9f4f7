# Tests of scripts/trim_search.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim_search.tcl]

# Gain that falls by slope per code from gain_at_zero
proc linear_gain {gain_at_zero slope code} {
    return [expr {$gain_at_zero - $slope * $code}]
}

proc rounded {result} {
    dict set result gain [format %.4f [dict get $result gain]]
    return $result
}

# Gains of every code: falling by 0.004 from 2.0 at code 32, with an extra
# step of size jump between codes at and at+1
proc gain_table {at jump} {
    set gains {}
    for {set code 0} {$code < 64} {incr code} {
        set gain [expr {2.0 + 0.004 * (32 - $code)}]
        if {$at < 32 && $code <= $at} {
            set gain [expr {$gain - $jump}]
        } elseif {$at >= 32 && $code > $at} {
            set gain [expr {$gain + $jump}]
        }
        lappend gains $gain
    }
    return $gains
}

# Gains of the design step, 0.0487 % of the code-32 gain of 2.0
proc design_gains {} {
    set gains {}
    for {set code 0} {$code < 64} {incr code} {
        lappend gains [expr {2.0 * (1 + 0.000487 * (32 - $code))}]
    }
    return $gains
}

proc percent {result} {
    lmap value $result {format %.3f $value}
}

set cases [file join $here cases]

# search
test trim-1.1 {lower bracketing code is nearer} -body {
    rounded [trim::search {linear_gain 2.1 0.003}]
} -result {code 33 gain 2.0010 status bracketed evaluations 8}

test trim-1.2 {upper bracketing code is nearer} -body {
    rounded [trim::search {linear_gain 2.1014 0.003}]
} -result {code 34 gain 1.9994 status bracketed evaluations 8}

test trim-1.3 {target between the two lowest codes} -body {
    rounded [trim::search {linear_gain 2.003 0.004}]
} -result {code 1 gain 1.9990 status bracketed evaluations 7}

test trim-1.4 {target between the two highest codes} -body {
    rounded [trim::search {linear_gain 2.2505 0.004}]
} -result {code 63 gain 1.9985 status bracketed evaluations 8}

test trim-1.5 {other target} -body {
    rounded [trim::search {linear_gain 2.1 0.003} 2.05]
} -result {code 17 gain 2.0490 status bracketed evaluations 8}

test trim-1.6 {gain too low at every code} -body {
    rounded [trim::search {linear_gain 1.95 0.001}]
} -result {code 0 gain 1.9500 status {target above range} evaluations 2}

test trim-1.7 {gain too high at every code} -body {
    rounded [trim::search {linear_gain 2.3 0.001}]
} -result {code 63 gain 2.2370 status {target below range} evaluations 2}

test trim-1.8 {gain that rises with the code} -body {
    trim::search {linear_gain 1.9 -0.003}
} -returnCodes error -match glob -result {gain rises with the trim code*}

test trim-1.9 {measurement that returns no number} -body {
    trim::search {apply {{code} {return n/a}}}
} -returnCodes error -match glob -result {gain for code 0 is not a number*}

# span and step
test trim-2.1 {large falling step low in the range, reach down is the span} -body {
    percent [trim::span_step [gain_table 10 -0.006]]
} -result {6.200 0.500}

test trim-2.2 {large falling step high in the range, reach up is the span} -body {
    percent [trim::span_step [gain_table 50 -0.006]]
} -result {6.400 0.500}

test trim-2.3 {largest step is a rise} -body {
    percent [trim::span_step [gain_table 20 0.016]]
} -result {5.600 0.600}

test trim-2.4 {plain slope} -body {
    percent [trim::span_step [gain_table 0 0.0]]
} -result {6.200 0.200}

test trim-2.4a {design step: 32 steps up, 31 down from code 32} -body {
    set gains [design_gains]
    lmap value [trim::span_step $gains] {format %.4f $value}
} -result {1.5097 0.0487}

test trim-2.4b {span from the code-32 gain, not from half the range} -body {
    set gains [design_gains]
    set gains [lreplace $gains 32 32 2.002]
    lmap value [trim::span_step $gains] {format %.4f $value}
} -result {1.4569 0.1486}

test trim-2.4c {code-32 gain that is not positive} -body {
    trim::span_step [lreplace [gain_table 0 0.0] 32 32 0.0]
} -returnCodes error -result {code-32 gain 0.0 is not positive}

test trim-2.5 {one gain short} -body {
    trim::span_step [lrange [gain_table 0 0.0] 1 end]
} -returnCodes error -match glob -result {need 64 gains*got 63}

test trim-2.6 {gain that is not a number} -body {
    trim::span_step [lreplace [gain_table 0 0.0] 5 5 2.0x]
} -returnCodes error -match glob -result {gain "2.0x" is not a number}

# gains file
test trim-3.1 {gains with a header, span and step} -body {
    percent [trim::span_step [trim::read_gains [file join $cases gains.dat]]]
} -result {6.400 0.500}

test trim-3.2 {gains without a header} -body {
    set gains [trim::read_gains [file join $cases gains_plain.dat]]
    list [llength $gains] [format %.3f [lindex $gains 0]] [format %.3f [lindex $gains 63]]
} -result {64 2.128 1.870}

test trim-3.3 {missing file} -body {
    trim::read_gains [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no such file*}

test trim-3.4 {one code short} -body {
    trim::read_gains [file join $cases gains_short.dat]
} -returnCodes error -match glob -result {*63 gains, expected 64}

test trim-3.5 {gain that is not a number} -body {
    trim::read_gains [file join $cases gains_garbled.dat]
} -returnCodes error -match glob -result {*gains_garbled.dat:9: "2.1x" is not a number}

test trim-3.6 {codes out of order} -body {
    trim::read_gains [file join $cases gains_unordered.dat]
} -returnCodes error -match glob -result {*:9: code 8.00000000e+00 out of order, expected 7}

test trim-3.7 {ramp file is not a gains file} -body {
    trim::read_gains [file join $cases bits.dat]
} -returnCodes error -match glob -result {*:1: 12 columns, expected code and gain}

test trim-3.8 {one visited code} -body {
    lmap gain [trim::read_gains [file join $cases gains_visit.dat] 17 1] {format %.3f $gain}
} -result {2.060}

test trim-3.9 {visited code read as another} -body {
    trim::read_gains [file join $cases gains_visit.dat] 16 1
} -returnCodes error -match glob -result {*:2: code 1.70000000e+01 out of order, expected 16}

test trim-3.10 {more codes expected than the file holds} -body {
    trim::read_gains [file join $cases gains_visit.dat] 17 2
} -returnCodes error -match glob -result {*1 gains, expected 2}

cleanupTests
