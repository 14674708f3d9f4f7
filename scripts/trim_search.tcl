# Gain trim search and trim range figures

package provide trim 1.0

namespace eval ::trim {
    namespace export search span_step read_gains
    variable evaluations 0
}

# One measurement, counted
proc ::trim::Measure {command code} {
    variable evaluations
    incr evaluations
    set gain [uplevel #0 [linsert $command end $code]]
    if {![string is double -strict $gain]} {
        error "gain for code $code is not a number: \"$gain\""
    }
    return $gain
}

# Finds the trim code whose gain is nearest the target. The gain must fall
# as the code rises. The result is a dict with code, gain, status
# (bracketed, target above range or target below range) and evaluations.
proc ::trim::search {command {target 2.0}} {
    variable evaluations 0

    set low 0
    set high 63
    set low_gain [Measure $command $low]
    set high_gain [Measure $command $high]
    if {$low_gain < $high_gain} {
        error "gain rises with the trim code ($low_gain at $low, $high_gain at $high)"
    }

    # out of range
    if {$low_gain < $target} {
        return [dict create code $low gain $low_gain status "target above range" \
            evaluations $evaluations]
    }
    if {$high_gain > $target} {
        return [dict create code $high gain $high_gain status "target below range" \
            evaluations $evaluations]
    }

    # bisection, keeping gain(low) >= target >= gain(high)
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set gain [Measure $command $middle]
        if {$gain >= $target} {
            set low $middle
            set low_gain $gain
        } else {
            set high $middle
            set high_gain $gain
        }
    }

    # A tie goes to the lower code.
    if {abs($low_gain - $target) <= abs($high_gain - $target)} {
        set code $low
        set gain $low_gain
    } else {
        set code $high
        set gain $high_gain
    }
    return [dict create code $code gain $gain status bracketed evaluations $evaluations]
}

# Trim span and largest step between adjacent codes, both in percent of the
# code-32 gain, as a list {span_pct step_pct}. The span is the smaller of the
# two reaches from code 32, down to code 63 and up to code 0.
proc ::trim::span_step {gains} {
    if {[llength $gains] != 64} {
        error "need 64 gains, one for each code, got [llength $gains]"
    }
    foreach gain $gains {
        if {![string is double -strict $gain]} {
            error "gain \"$gain\" is not a number"
        }
    }
    set middle [lindex $gains 32]
    if {$middle <= 0} {
        error "code-32 gain $middle is not positive"
    }

    set reach_up [expr {[lindex $gains 0] / $middle - 1.0}]
    set reach_down [expr {1.0 - [lindex $gains end] / $middle}]
    set span_pct [expr {100.0 * min($reach_up, $reach_down)}]
    set largest 0.0
    foreach previous [lrange $gains 0 end-1] gain [lrange $gains 1 end] {
        set step [expr {abs($gain - $previous)}]
        if {$step > $largest} {
            set largest $step
        }
    }
    set step_pct [expr {100.0 * $largest / $middle}]
    return [list $span_pct $step_pct]
}

# Reads the gains of count codes from first (all 64 by default) from a wrdata
# file of two columns, code and gain, one row a code in order. A header line
# (wr_vecnames) is skipped.
proc ::trim::read_gains {path {first 0} {count 64}} {
    if {![file readable $path]} {
        error "$path: no such file or not readable"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set line_number 0
    set gains {}
    foreach line $lines {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {$line_number == 1 && [llength $values] == 2
                && ![string is double -strict [lindex $values 0]]} {
            continue
        }
        if {[llength $values] != 2} {
            error "$path:$line_number: [llength $values] columns, expected code and gain"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$line_number: \"$value\" is not a number"
            }
        }
        lassign $values code gain
        set expected [expr {$first + [llength $gains]}]
        if {$code != $expected} {
            error "$path:$line_number: code $code out of order, expected $expected"
        }
        lappend gains $gain
    }
    if {[llength $gains] != $count} {
        error "$path: [llength $gains] gains, expected $count"
    }
    return $gains
}
