# Output codes and common mode of a converter ramp from ngspice output

package provide ramp 1.0

namespace eval ::ramp {
    namespace export read_codes min_step max_error read_levels level_error
}

# Column index of a signal, written as v(name) or as a bare name
proc ::ramp::ColumnOf {names signal path} {
    set index [lsearch -exact -nocase $names "v($signal)"]
    if {$index < 0} {
        set index [lsearch -exact -nocase $names $signal]
    }
    if {$index < 0} {
        error "$path: header has no column $signal"
    }
    return $index
}

# Time at which a column crosses a level between two rows
proc ::ramp::Crossing {previous row column level} {
    set t0 [lindex $previous 0]
    set t1 [lindex $row 0]
    set v0 [lindex $previous $column]
    set v1 [lindex $row $column]
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Values of some columns at a time, linear between rows. The time must lie
# between the rows at indices first and last.
proc ::ramp::ValuesAt {rows columns time first last} {
    while {$last - $first > 1} {
        set middle [expr {($first + $last) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set first $middle
        } else {
            set last $middle
        }
    }
    set before [lindex $rows $first]
    set after [lindex $rows $last]
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set fraction [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    set values {}
    foreach column $columns {
        set v0 [lindex $before $column]
        set v1 [lindex $after $column]
        lappend values [expr {$v0 + $fraction * ($v1 - $v0)}]
    }
    return $values
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames and returns
# the DOUT code sampled in the middle of every VALID-high interval. An
# interval cut by the start or end of the file is not counted.
proc ::ramp::read_codes {path expected vdd} {
    if {![string is integer -strict $expected] || $expected < 0} {
        error "expected count must be a whole number, not \"$expected\""
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive number, not \"$vdd\""
    }
    if {![file readable $path]} {
        error "$path: no such file or not readable"
    }

    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path: file is empty"
    }
    if {[string tolower [lindex $names 0]] ne "time"} {
        error "$path: first line must be a header starting with time, found \"[lindex $names 0]\""
    }
    set valid_column [ColumnOf $names valid $path]
    set bit_columns {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend bit_columns [ColumnOf $names dout$bit $path]
    }

    # rows
    set width [llength $names]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $width} {
            error "$path:$line_number: [llength $values] columns, header has $width"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$line_number: \"$value\" is not a number"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }

    # VALID-high intervals
    set level [expr {$vdd / 2.0}]
    set intervals {}
    set previous [lindex $rows 0]
    set high [expr {[lindex $previous $valid_column] > $level}]
    set start {}
    set index 0
    foreach row [lrange $rows 1 end] {
        incr index
        set now [expr {[lindex $row $valid_column] > $level}]
        if {$now && !$high} {
            set start [Crossing $previous $row $valid_column $level]
            set start_index [expr {$index - 1}]
        } elseif {!$now && $high && $start ne ""} {
            lappend intervals [list $start [Crossing $previous $row $valid_column $level] \
                $start_index $index]
        }
        set high $now
        set previous $row
    }

    # codes at mid-interval
    set codes {}
    foreach interval $intervals {
        lassign $interval start stop first last
        set middle [expr {($start + $stop) / 2.0}]
        set code 0
        set weight 1
        foreach value [ValuesAt $rows $bit_columns $middle $first $last] {
            if {$value > $level} {
                incr code $weight
            }
            set weight [expr {2 * $weight}]
        }
        lappend codes $code
    }

    if {[llength $codes] != $expected} {
        error "$path: found [llength $codes] codes, expected $expected"
    }
    return $codes
}

# Least difference between consecutive codes, negative where the codes fall
proc ::ramp::min_step {codes} {
    if {[llength $codes] < 2} {
        error "need at least two codes for a step, got [llength $codes]"
    }
    set least {}
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        set step [expr {$code - $previous}]
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    return $least
}

# Largest distance from the ideal code 32 + 64 j of level j, for a ramp of
# 16 levels across full scale
proc ::ramp::max_error {codes} {
    if {[llength $codes] != 16} {
        error "need 16 codes, got [llength $codes]"
    }
    set worst 0
    set level 0
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "code \"$code\" is not a whole number"
        }
        set error [expr {abs($code - (32 + 64 * $level))}]
        if {$error > $worst} {
            set worst $error
        }
        incr level
    }
    return $worst
}

# Values printed in an ngspice log as "name index = value", in index order.
# Indices 0 to count - 1 must each appear once.
proc ::ramp::read_levels {log name count} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp "^\\s*$name\\s+(\\S+)\\s*=\\s*(.*?)\\s*\$" $line -> index value]} {
            continue
        }
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "$name: index \"$index\" out of 0 to [expr {$count - 1}]"
        }
        if {![string is double -strict $value]} {
            error "$name $index: \"$value\" is not a number"
        }
        if {[dict exists $values $index]} {
            error "$name $index is printed twice"
        }
        dict set values $index $value
    }
    set ordered {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} {
            error "$name $index is missing from the log"
        }
        lappend ordered [dict get $values $index]
    }
    return $ordered
}

# Largest distance of some levels from a target, in mV
proc ::ramp::level_error {levels target} {
    if {[llength $levels] == 0} {
        error "no levels to compare"
    }
    if {![string is double -strict $target]} {
        error "target \"$target\" is not a number"
    }
    set worst 0.0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "level \"$level\" is not a number"
        }
        set error [expr {abs($level - $target) * 1000.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}
