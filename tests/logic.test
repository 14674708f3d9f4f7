# Icarus self-check of the converter logic

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test logic-1.1 {300 conversions, reset mid-conversion and every trim code} -body {
    set sources [concat [list [file join $root tests brecyl_logic_check.sv]] \
        [lsort [glob -directory [file join $root rtl] *.sv]]]
    set image [file join $root build brecyl_logic_check.vvp]
    file mkdir [file dirname $image]
    exec iverilog -g2012 -s brecyl_logic_check -o $image {*}$sources
    set lines [split [exec vvp -n $image] \n]
    lsearch -inline -glob $lines {PASS*}
} -result {PASS: 300 conversions, trim codes 0 to 63}

cleanupTests
