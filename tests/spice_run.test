# Tests of the header rewrite and parameter setting in scripts/spice_run.tcl

package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts spice_run.tcl]
set cases [file join $here cases]

proc header {name} {
    spice::read_file [file join $::cases $name]
}

test header-corner-to-typical {a slow, cold, low-supply corner in slow mode maps to the trim conditions} -body {
    set lines [split [spice::typical_header [header header_slow_cold.spice]] \n]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 4] [lindex $lines 6] \
        [lindex $lines 8] [lindex $lines 9] [lindex $lines 10]
} -result {{.lib /kit/models/cornerMOSlv.lib mos_tt} {.lib /kit/models/cornerRES.lib res_typ} {.lib /kit/models/cornerCAP.lib cap_typ} {.lib /kit/models/cornerDIO.lib dio_tt} {.temp 27} {.param vdd=1.2} {.param slow=0}}

test header-keeps-seed {the seed line, and with it the mismatch sample, is kept} -body {
    lsearch -inline [split [spice::typical_header [header header_slow_cold.spice]] \n] .option*
} -result {.option seed=1}

test header-mismatch-kept {a mismatch sample keeps its mismatch sections} -body {
    lindex [split [spice::typical_header [header header_typ_sample.spice]] \n] 1
} -result {.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch}

test header-typical-unchanged {a header already at the trim conditions maps to itself} -body {
    set text [header header_typ_sample.spice]
    expr {[spice::typical_header $text] eq $text}
} -result 1

test header-fast-mode-swapped {slow mode at typical becomes fast mode, and nothing else moves} -body {
    set text [string map {slow=0.0 slow=1.0} [header header_typ_sample.spice]]
    set mapped [spice::typical_header $text]
    list [lindex [split [string trim $mapped] \n] end] [expr {[string map {slow=0 slow=0.0} $mapped] eq [header header_typ_sample.spice]}]
} -result {{.param slow=0} 1}

test header-missing-temp {a header without a temperature fails} -body {
    spice::typical_header [string map {".temp 27" ""} [header header_typ_sample.spice]]
} -returnCodes error -result {header has no temp line}

test header-garbled-vdd {a supply that is not a number fails} -body {
    spice::typical_header [string map {vdd=1.2 vdd=one} [header header_typ_sample.spice]]
} -returnCodes error -result {header: vdd "one" is not a number}

test header-missing-file {a missing header file fails} -body {
    header no_such_header.spice
} -returnCodes error -match glob -result {couldn't open*}

# parameter lines of a deck
set deck "* title\n.param code = 32\n.param codes = 4\nvt0 t0 0 {code > 0 ? vdd : 0}"

test param-set {the one matching line takes the value, and nothing else moves} -body {
    split [spice::set_param $deck code 17] \n
} -result {{* title} {.param code = 17} {.param codes = 4} {vt0 t0 0 {code > 0 ? vdd : 0}}}

test param-set-spacing {a line written without spaces is matched too} -body {
    lindex [split [spice::set_param "* title\n.PARAM code=32" code 5] \n] 1
} -result {.PARAM code=5}

test param-no-match {a deck without the parameter fails} -body {
    spice::set_param [string map {"code = 32" "held = 32"} $deck] code 17
} -returnCodes error -result {deck has 0 lines ".param code = ...", expected one}

test param-two-matches {a deck that sets the parameter twice fails} -body {
    spice::set_param "$deck\n.param code = 40" code 17
} -returnCodes error -result {deck has 2 lines ".param code = ...", expected one}

# mismatch samples and header parameters
test sample-named {a header titled as a sample, with mismatch sections, is a sample} -body {
    spice::is_sample [header header_typ_sample.spice]
} -result 1

test sample-corner {a corner header is not a sample} -body {
    spice::is_sample [header header_slow_cold.spice]
} -result 0

test sample-title-only {a sample title over nominal sections fails} -body {
    spice::is_sample [string map {_mismatch ""} [header header_typ_sample.spice]]
} -returnCodes error -result {header: title "* typ sample 3" and model sections disagree on mismatch}

test sample-sections-only {mismatch sections under a corner title fail} -body {
    spice::is_sample [string map {"sample 3" "slow=0.0"} [header header_typ_sample.spice]]
} -returnCodes error -match glob -result {header: title "* typ slow=0.0" and model sections disagree*}

test header-param-slow {the mode of a slow header is read} -body {
    list [spice::header_param [header header_slow_cold.spice] slow] \
        [spice::header_param [header header_typ_sample.spice] slow]
} -result {1.0 0.0}

test header-param-missing {a header without the parameter fails} -body {
    spice::header_param [string map {".param slow=0.0" ""} [header header_typ_sample.spice]] slow
} -returnCodes error -result {header sets slow 0 times, expected once}

test header-param-garbled {a parameter that is not a number fails} -body {
    spice::header_param [string map {slow=0.0 slow=fast} [header header_typ_sample.spice]] slow
} -returnCodes error -result {header: slow "fast" is not a number}

# nodesets from an operating point
test nodesets-read {node voltages become nodesets, without branches, internal nodes or skipped ones} -body {
    split [spice::nodesets [file join $cases nodes.txt] {(^|\.)e\d+$|^t\d+$}] \n
} -result {{.nodeset v(b1p)=5.4367640079e-01} {.nodeset v(xcore.xhalfp.nb)=3.0000012000e-01}}

test nodesets-no-skip {without a skip pattern every node is kept} -body {
    llength [split [spice::nodesets [file join $cases nodes.txt]] \n]
} -result 4

test nodesets-garbled {a voltage that is not a number fails} -body {
    spice::nodesets [file join $cases nodes_garbled.txt]
} -returnCodes error -match glob -result {*xcore.xhalfp.nb "0.3.0" is not a number}

test nodesets-empty {a file without voltages fails} -body {
    spice::nodesets [file join $cases nodes_empty.txt]
} -returnCodes error -match glob -result {*no node voltages}

test nodesets-missing {a missing file fails} -body {
    spice::nodesets [file join $cases no_such_nodes.txt]
} -returnCodes error -match glob -result {couldn't open*}

test before-control {lines go just ahead of the .control line} -body {
    split [spice::before_control "* title\nr1 a 0 1\n.control\nop\n.endc" ".nodeset v(a)=1"] \n
} -result {{* title} {r1 a 0 1} {.nodeset v(a)=1} .control op .endc}

test before-control-none {a deck without a .control line fails} -body {
    spice::before_control "* title\nr1 a 0 1" ".nodeset v(a)=1"
} -returnCodes error -result {deck has 0 .control lines, expected one}

test log-error-line {an ngspice error line is found} -body {
    spice::log_error "Circuit: x\nError: no such vector v(out)\nerror_uv = 3"
} -result {Error: no such vector v(out)}

test log-error-figure {a figure named error_uv is not an error} -body {
    spice::log_error "cm_error = 1e-3\nerror_uv = 2.5\n"
} -result {}

test log-error-timestep {a stopped transient is found} -body {
    spice::log_error "doAnalyses: TRAN:  Timestep too small; time = 1e-6"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-6}

cleanupTests
