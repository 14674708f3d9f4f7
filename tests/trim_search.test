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
test trim-2.1 {large falling step low in the range} -body {
    percent [trim::span_step [gain_table 10 -0.006]]
} -result {6.450 0.500}

test trim-2.2 {large falling step high in the range} -body {
    percent [trim::span_step [gain_table 50 -0.006]]
} -result {6.450 0.500}

test trim-2.3 {largest step is a rise} -body {
    percent [trim::span_step [gain_table 20 0.016]]
} -result {5.900 0.600}

test trim-2.4 {plain slope} -body {
    percent [trim::span_step [gain_table 0 0.0]]
} -result {6.300 0.200}

test trim-2.5 {one gain short} -body {
    trim::span_step [lrange [gain_table 0 0.0] 1 end]
} -returnCodes error -match glob -result {need 64 gains*got 63}

test trim-2.6 {gain that is not a number} -body {
    trim::span_step [lreplace [gain_table 0 0.0] 5 5 2.0x]
} -returnCodes error -match glob -result {gain "2.0x" is not a number}

# gains file
test trim-3.1 {gains with a header, span and step} -body {
    percent [trim::span_step [trim::read_gains [file join $cases gains.dat]]]
} -result {6.450 0.500}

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

cleanupTests
