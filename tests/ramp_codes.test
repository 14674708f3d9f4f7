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

cleanupTests
