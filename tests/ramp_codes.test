# Tests of scripts/ramp_codes.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ramp_codes.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

# readable files
test ramp-1.1 {every DOUT bit alone, sampled mid-pulse, runt ignored} -body {
    ramp::read_codes [case bits.dat] 14 1.2
} -result {1 2 4 8 16 32 64 128 256 512 1023 682 341 0}

test ramp-1.2 {pulses cut at the file ends are not counted} -body {
    ramp::read_codes [case ramp.dat] 7 1.2
} -result {500 501 503 504 504 505 507}

test ramp-1.3 {columns are found by name} -body {
    ramp::read_codes [case reversed_columns.dat] 3 1.2
} -result {1 512 3}

test ramp-1.4 {threshold scales with the supply} -body {
    ramp::read_codes [case ramp_down.dat] 0 2.6
} -result {}

# min_step_codes
test ramp-2.1 {least step first} -body {
    ramp::min_step {0 1 4}
} -result 1

test ramp-2.2 {least step last} -body {
    ramp::min_step {0 3 4}
} -result 1

test ramp-2.3 {falling step early} -body {
    ramp::min_step {10 8 9}
} -result -2

test ramp-2.4 {falling step late} -body {
    ramp::min_step {10 11 9}
} -result -2

test ramp-2.5 {repeated code} -body {
    ramp::min_step [ramp::read_codes [case ramp.dat] 7 1.2]
} -result 0

test ramp-2.6 {falling ramp from a file} -body {
    ramp::min_step [ramp::read_codes [case ramp_down.dat] 5 1.2]
} -result -3

test ramp-2.7 {one code has no step} -body {
    ramp::min_step {5}
} -returnCodes error -match glob -result {need at least two codes*}

# broken inputs
test ramp-3.1 {missing file} -body {
    ramp::read_codes [case no_such_file.dat] 3 1.2
} -returnCodes error -match glob -result {*no such file*}

test ramp-3.2 {no header line} -body {
    ramp::read_codes [case no_header.dat] 3 1.2
} -returnCodes error -match glob -result {*header starting with time*}

test ramp-3.3 {header lacks a DOUT bit} -body {
    ramp::read_codes [case wrong_header.dat] 3 1.2
} -returnCodes error -match glob -result {*no column dout7}

test ramp-3.4 {row with a missing column} -body {
    ramp::read_codes [case short_row.dat] 3 1.2
} -returnCodes error -match glob -result {*short_row.dat:7: 11 columns, header has 12}

test ramp-3.5 {value that is not a number} -body {
    ramp::read_codes [case garbled.dat] 3 1.2
} -returnCodes error -match glob -result {*garbled.dat:7: "1.2e-0x" is not a number}

test ramp-3.6 {empty file} -body {
    ramp::read_codes [case empty.dat] 3 1.2
} -returnCodes error -match glob -result {*empty*}

test ramp-3.7 {one code fewer than found} -body {
    ramp::read_codes [case bits.dat] 13 1.2
} -returnCodes error -match glob -result {*found 14 codes, expected 13}

test ramp-3.8 {one code more than found} -body {
    ramp::read_codes [case bits.dat] 15 1.2
} -returnCodes error -match glob -result {*found 14 codes, expected 15}

test ramp-3.9 {supply that is not a number} -body {
    ramp::read_codes [case bits.dat] 14 high
} -returnCodes error -match glob -result {supply must be a positive number*}

test ramp-3.10 {supply and count swapped} -body {
    ramp::read_codes [case bits.dat] 1.2 14
} -returnCodes error -match glob -result {expected count must be a whole number*}

# max_error_codes, against 32 + 64 j
set ideal {}
for {set level 0} {$level < 16} {incr level} {
    lappend ideal [expr {32 + 64 * $level}]
}

test ramp-4.1 {ideal ramp has no error} -body {
    ramp::max_error $ideal
} -result 0

test ramp-4.2 {first cut at typical, levels 12 and 15 high} -body {
    ramp::max_error {31 95 160 224 287 351 416 480 544 608 672 735 832 864 929 1000}
} -result 32

test ramp-4.3 {largest error first, low} -body {
    ramp::max_error [lreplace $ideal 0 0 -8]
} -result 40

test ramp-4.4 {largest error last, high, smaller one first} -body {
    ramp::max_error [lreplace [lreplace $ideal 15 15 1023] 0 0 20]
} -result 31

test ramp-4.5 {smaller error last} -body {
    ramp::max_error [lreplace [lreplace $ideal 15 15 990] 0 0 0]
} -result 32

test ramp-4.6 {a missing level fails} -body {
    ramp::max_error [lrange $ideal 1 end]
} -returnCodes error -result {need 16 codes, got 15}

test ramp-4.7 {a code that is not a number fails} -body {
    ramp::max_error [lreplace $ideal 3 3 2x4]
} -returnCodes error -result {code "2x4" is not a whole number}

# output common mode from the log
proc log_text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test ramp-5.1 {levels in index order, other figures ignored} -body {
    ramp::read_levels [log_text levels.log] output_common_mode 4
} -result {0.5500 5.6120e-01 0.5431 0.5470}

test ramp-5.2 {worst deviation high, in mV} -body {
    format %.2f [ramp::level_error {0.5500 0.5612 0.5431 0.5470} 0.55]
} -result 11.20

test ramp-5.3 {worst deviation low, found last} -body {
    format %.2f [ramp::level_error {0.5530 0.5430} 0.55]
} -result 7.00

test ramp-5.4 {worst deviation high, found last} -body {
    format %.2f [ramp::level_error {0.5430 0.5590 0.5580} 0.55]
} -result 9.00

test ramp-5.5 {a missing conversion fails} -body {
    ramp::read_levels [log_text levels_missing.log] output_common_mode 4
} -returnCodes error -result {output_common_mode 2 is missing from the log}

test ramp-5.6 {a garbled value fails} -body {
    ramp::read_levels [log_text levels_garbled.log] output_common_mode 4
} -returnCodes error -result {output_common_mode 3: "0.54.7" is not a number}

test ramp-5.7 {a conversion printed twice fails} -body {
    ramp::read_levels [log_text levels_twice.log] output_common_mode 4
} -returnCodes error -result {output_common_mode 0 is printed twice}

test ramp-5.8 {an index past the count fails} -body {
    ramp::read_levels [log_text levels.log] output_common_mode 3
} -returnCodes error -match glob -result {*index "3" out of 0 to 2}

test ramp-5.9 {an empty log fails} -body {
    ramp::read_levels {} output_common_mode 4
} -returnCodes error -result {output_common_mode 0 is missing from the log}

test ramp-5.10 {no levels fails} -body {
    ramp::level_error {} 0.55
} -returnCodes error -result {no levels to compare}

cleanupTests
