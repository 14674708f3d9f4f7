# Deck assembly and ngspice runs for the command benches

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

# Header at the production trim conditions: typical process, 27 C, 1.2 V, fast mode.
# The mismatch sections and the seed stay, so the search sees the same sample as the corner.
# Lines already at those conditions are kept as they are, so a typical header maps to itself.
proc spice::typical_header {text} {
    # name, header line pattern, trim value and the line that states it
    set conditions {
        temp {^\.temp\s+(\S+)} 27 ".temp 27"
        vdd {^\.param\s+vdd\s*=\s*(\S+)} 1.2 ".param vdd=1.2"
        slow {^\.param\s+slow\s*=\s*(\S+)} 0 ".param slow=0"
    }
    set out {}
    set seen {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            if {[regexp -nocase {\mmos_} $line]} {
                lappend seen mos
            }
            regsub -nocase {\m(mos|res|cap|hbt|dio)_(ss|ff|sf|fs|tt|wcs|bcs|typ)(_mismatch)?\M} $line {\1_@\3} line
            set line [string map {mos_@ mos_tt res_@ res_typ cap_@ cap_typ hbt_@ hbt_typ dio_@ dio_tt} $line]
        }
        foreach {name pattern trim_value trim_line} $conditions {
            if {[regexp -nocase $pattern $line -> value]} {
                lappend seen $name
                if {![string is double -strict $value]} {
                    error "header: $name \"$value\" is not a number"
                }
                if {$value != $trim_value} {
                    set line $trim_line
                }
            }
        }
        lappend out $line
    }
    foreach needed {mos temp vdd} {
        if {$needed ni $seen} {
            error "header has no $needed line"
        }
    }
    return [join $out \n]
}

# Whether a header is a mismatch sample. The title line names the sample and the model sections
# are the mismatch ones; a header where the two disagree fails.
proc spice::is_sample {text} {
    set title [lindex [split $text \n] 0]
    set named [regexp {^\*.*\msample\s+\d+\s*$} $title]
    set mismatch [regexp -nocase -line {^\.lib\s.*_mismatch\s*$} $text]
    if {$named != $mismatch} {
        error "header: title \"$title\" and model sections disagree on mismatch"
    }
    return $named
}

# Value of a .param that the header sets exactly once
proc spice::header_param {text name} {
    set values [regexp -all -inline -nocase -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "header sets $name [expr {[llength $values] / 2}] times, expected once"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "header: $name \"$value\" is not a number"
    }
    return $value
}

proc spice::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A deck from a bench body: its title line, then the header, the leaf cells and the rest of the
# body, which includes the levels above itself. $ROOT in the body becomes the project root.
proc spice::deck {body_path header_text netlist_path} {
    variable root
    set body [split [string map [list \$ROOT $root] [read_file [file join $root $body_path]]] \n]
    set lines [list [lindex $body 0] $header_text ".include $netlist_path"]
    return [join [concat $lines [lrange $body 1 end]] \n]
}

# Sets the value of one .param line of a deck. A deck with no such line, or with more than one,
# fails, so a renamed parameter cannot leave the deck at its default.
proc spice::set_param {deck name value} {
    set pattern "^(\\.param\\s+$name\\s*=\\s*)\\S+\\s*\$"
    set lines [split $deck \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase $pattern $line -> prefix]} {
            lappend found $index
            lset lines $index "$prefix$value"
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "deck has [llength $found] lines \".param $name = ...\", expected one"
    }
    return [join $lines \n]
}

# .nodeset lines from the "name = value" lines that "print all" writes after an operating point.
# Branch currents and device-internal nodes (names with #) are left out, and so are the nodes
# that match skip.
proc spice::nodesets {path {skip {}}} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: cannot read \"$line\""
        }
        if {[string first # $name] >= 0 || ($skip ne "" && [regexp $skip $name])} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $name \"$value\" is not a number"
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {$lines eq ""} {
        error "$path: no node voltages"
    }
    return [join $lines \n]
}

# A deck with lines added just ahead of its one .control line
proc spice::before_control {deck text} {
    set lines [split $deck \n]
    set found [lsearch -all -regexp $lines {^\s*\.control\s*$}]
    if {[llength $found] != 1} {
        error "deck has [llength $found] .control lines, expected one"
    }
    return [join [linsert $lines [lindex $found 0] {*}[split $text \n]] \n]
}

proc spice::spiceinit {dir} {
    variable root
    set kit [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "setcs sourcepath = ( \$sourcepath '$root' )"]
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $kit $model]
        if {![file exists $path]} {
            error "kit model $path is missing"
        }
        lappend lines "osdi $path"
    }
    write_file [file join $dir .spiceinit] "[join $lines \n]\n"
}

# Runs one deck in dir and returns its log; any ngspice error or a non-zero exit fails.
proc spice::run {dir name deck} {
    spiceinit $dir
    set deck_path [file join $dir $name.sp]
    set log_path [file join $dir $name.log]
    write_file $deck_path $deck
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b $deck_path >& $log_path} message]
    cd $here
    set log [read_file $log_path]
    if {$status} {
        error "ngspice failed on $deck_path: $message"
    }
    set bad [log_error $log]
    if {$bad ne ""} {
        error "ngspice reported '$bad' in $log_path"
    }
    return $log
}

# First line of an ngspice log that reports an error, or nothing. A figure whose name starts
# with "error" (error_uv) is not an error line.
proc spice::log_error {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation interrupted|timestep too small|no such vector|meas.*failed} $line]} {
            return $line
        }
    }
    return ""
}

# Values printed by the deck as "name = number"
proc spice::figure {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        error "figure $name missing or not a number in the ngspice log"
    }
    return $found
}
