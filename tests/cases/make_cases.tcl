#!/usr/bin/env tclsh
# Writes the wrdata and log inputs of tests/ramp_codes.test and
# tests/trim_search.test into this folder

set here [file dirname [file normalize [info script]]]
set vdd 1.2

# DOUT holds the complement of the code except in the middle 60% of each
# VALID pulse, so a sample taken anywhere but mid-pulse reads wrong.
proc waveform {codes args} {
    global vdd
    array set option {-runt 0 -start_high 0 -end_high 0}
    array set option $args

    set points {}
    set time 0.0
    set decoy [expr {~[lindex $codes 0] & 0x3ff}]
    if {$option(-start_high)} {
        lappend points [list $time $vdd $decoy]
        set time [expr {$time + 150e-9}]
        lappend points [list $time $vdd $decoy]
        set time [expr {$time + 5e-9}]
    }
    lappend points [list $time 0.0 $decoy]

    set index 0
    foreach code $codes {
        set decoy [expr {~$code & 0x3ff}]
        set width [expr {(300 + 40 * $index) * 1e-9}]
        set rise [expr {$time + 700e-9}]

        if {$option(-runt) && $index == 1} {
            lappend points [list [expr {$time + 300e-9}] 0.0 $decoy]
            lappend points [list [expr {$time + 310e-9}] 0.45 $decoy]
            lappend points [list [expr {$time + 330e-9}] 0.45 $decoy]
            lappend points [list [expr {$time + 340e-9}] 0.0 $decoy]
        }

        lappend points [list $rise 0.0 $decoy]
        lappend points [list [expr {$rise + 5e-9}] $vdd $decoy]
        lappend points [list [expr {$rise + 0.2 * $width}] $vdd $decoy]
        lappend points [list [expr {$rise + 0.2 * $width + 2e-9}] $vdd $code]
        lappend points [list [expr {$rise + 0.8 * $width}] $vdd $code]
        lappend points [list [expr {$rise + 0.8 * $width + 2e-9}] $vdd $decoy]
        lappend points [list [expr {$rise + $width}] $vdd $decoy]
        lappend points [list [expr {$rise + $width + 5e-9}] 0.0 $decoy]
        set time [expr {$rise + $width + 5e-9}]
        incr index
    }

    set time [expr {$time + 500e-9}]
    lappend points [list $time 0.0 $decoy]
    if {$option(-end_high)} {
        lappend points [list [expr {$time + 5e-9}] $vdd $decoy]
        lappend points [list [expr {$time + 100e-9}] $vdd $decoy]
    }
    return $points
}

# One row per waveform corner, as wrdata would print them
proc rows {points {reversed 0}} {
    global vdd
    set rows {}
    set previous_code 0
    foreach point $points {
        lassign $point time valid code
        set bits {}
        for {set bit 0} {$bit < 10} {incr bit} {
            lappend bits [format %.8e [expr {($code >> $bit) & 1 ? $vdd : 0.0}]]
        }
        if {$reversed} {
            lappend rows [concat [format %.8e $time] [lreverse $bits] [format %.8e $valid]]
        } else {
            lappend rows [concat [format %.8e $time] [format %.8e $valid] $bits]
        }
    }
    return $rows
}

proc header {{reversed 0}} {
    set bits {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend bits v(dout$bit)
    }
    if {$reversed} {
        return [concat time [lreverse $bits] v(valid)]
    }
    return [concat time v(valid) $bits]
}

proc write_case {name header rows} {
    global here
    set channel [open [file join $here $name] w]
    if {$header ne ""} {
        puts $channel " [join $header {  }]"
    }
    foreach row $rows {
        puts $channel " [join $row {  }]"
    }
    close $channel
}

set bit_codes {1 2 4 8 16 32 64 128 256 512 1023 682 341 0}

# readable cases
write_case bits.dat [header] [rows [waveform $bit_codes -runt 1]]
write_case ramp.dat [header] \
    [rows [waveform {500 501 503 504 504 505 507} -start_high 1 -end_high 1]]
write_case ramp_down.dat [header] [rows [waveform {600 599 596 595 597}]]
write_case reversed_columns.dat [header 1] [rows [waveform {1 512 3}] 1]

# broken cases
set rows [rows [waveform {10 20 30}]]
write_case no_header.dat {} $rows
write_case wrong_header.dat [lreplace [header] 9 9 v(dout77)] $rows
write_case short_row.dat [header] [lreplace $rows 5 5 [lrange [lindex $rows 5] 0 end-1]]
write_case garbled.dat [header] [lreplace $rows 5 5 [lreplace [lindex $rows 5] 3 3 1.2e-0x]]
write_case empty.dat {} {}

# Gains of the 64 trim codes, falling by 0.004 from 2.0 at code 32, with a
# step of 0.010 between codes 40 and 41
proc gain_rows {} {
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        set gain [expr {2.0 + 0.004 * (32 - $code) - ($code > 40 ? 0.006 : 0.0)}]
        lappend rows [list [format %.8e $code] [format %.8e $gain]]
    }
    return $rows
}

set rows [gain_rows]
write_case gains.dat {code gain} $rows
write_case gains_plain.dat {} $rows
write_case gains_short.dat {code gain} [lrange $rows 0 end-1]
write_case gains_garbled.dat {code gain} [lreplace $rows 7 7 [list 7 2.1x]]
write_case gains_unordered.dat {code gain} [lreplace $rows 7 8 [lindex $rows 8] [lindex $rows 7]]
write_case gains_visit.dat {code gain} [lrange $rows 17 17]

# Output common mode lines of a ramp log, out of order and among other lines
proc level_log {name lines} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel "Circuit: * Brecyl 16-step ramp"
    puts $channel "outp_level          =  5.612000e-01"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "Total CPU time (seconds) = 812.3"
    close $channel
}

set lines {
    "output_common_mode 0 = 0.5500"
    "output_common_mode 2 = 0.5431"
    "output_common_mode 1 = 5.6120e-01"
    "output_common_mode 3 = 0.5470"
}
level_log levels.log $lines
level_log levels_missing.log [lreplace $lines 1 1]
level_log levels_garbled.log [lreplace $lines 3 3 "output_common_mode 3 = 0.54.7"]
level_log levels_twice.log [linsert $lines 2 "output_common_mode 0 = 0.5500"]

# Node voltages as "print all" writes them after an operating point
proc node_file {name lines} {
    global here
    set channel [open [file join $here $name] w]
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

set lines {
    "b1p = 5.4367640079e-01"
    "bgb1p#branch = -4.017324431e-10"
    "t3 = 1.2000000000e+00"
    "xcore.xhalfp.e3 = 7.9949963078e-01"
    "xcore.xhalfp.nb = 3.0000012000e-01"
    "xcore.xota.xin_p.n1#gp = 4.1000000000e-01"
}
node_file nodes.txt $lines
node_file nodes_garbled.txt [lreplace $lines 4 4 "xcore.xhalfp.nb = 0.3.0"]
node_file nodes_empty.txt {}
