#!/usr/bin/env tclsh
# Runs every tests/*.test file and prints the totals

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Tests that fail for a known reason, name followed by the reason. They are
# run and counted, but do not fail the run.
set known_misses {
}

# Count each test by wrapping tcltest::test, because cleanupTests clears the
# totals of tcltest at the end of every file.
rename ::tcltest::test ::tcltest::TestCore
proc ::tcltest::test {name args} {
    variable numTests
    set failed_before $numTests(Failed)
    set passed_before $numTests(Passed)
    uplevel 1 [list ::tcltest::TestCore $name {*}$args]
    if {$numTests(Failed) > $failed_before} {
        lappend ::failed_tests $name
    } elseif {$numTests(Passed) > $passed_before} {
        incr ::passed_count
    } else {
        incr ::skipped_count
    }
}

set failed_tests {}
set passed_count 0
set skipped_count 0
tcltest::configure -verbose {body error} -testdir $here
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

# totals
set unexpected {}
foreach name $failed_tests {
    if {[dict exists $known_misses $name]} {
        puts "known miss: $name ([dict get $known_misses $name])"
    } else {
        lappend unexpected $name
    }
}
foreach name [dict keys $known_misses] {
    if {$name ni $failed_tests} {
        puts "listed miss now passes or was not run: $name"
    }
}
if {[llength $unexpected]} {
    puts "failed: [join $unexpected {, }]"
}
if {$skipped_count} {
    puts "$skipped_count skipped"
}
puts "$passed_count passed, [llength $failed_tests] failed"
exit [expr {[llength $unexpected] > 0}]
