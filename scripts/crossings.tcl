# Block benches at the crossings of the specification's ranges, run outside CI
#
#   tclsh scripts/crossings.tcl ?-jobs N? ?crossing ...?
#
# Each block's shortest bench runs once in fast mode at every crossing, in build/crossings/. The
# table of figures goes to build/crossings/table.txt and to standard output. A run that fails
# or prints no figure is listed as failed, with the first error line of its log.

set here [file dirname [file normalize [info script]]]
source [file join $here spice_run.tcl]
source [file join $here trim_search.tcl]

# MOS section, resistor and capacitor sections, supply and temperature
set crossings {
    slow_cold       {mos ss res wcs cap wcs vdd 1.08 temp -40}
    fast_hot_low    {mos ff res bcs cap bcs vdd 1.08 temp 125}
    ss_passives_bcs {mos ss res bcs cap bcs vdd 1.08 temp 125}
    ff_passives_wcs {mos ff res wcs cap wcs vdd 1.32 temp -40}
}

# Block, deck and the figures that go into the table. The noise row is stated at 125 C, so that
# bench keeps 125 C at every crossing.
set benches {
    bootstrap_switch bootstrap_ron     {}
    comparator       comparator_offset {offset_mv decision_ns}
    ota              ota_ac            {}
    cmfb             stability         {ota_pm_deg cmfb_pm_deg}
    mdac             trim_ac           {span_pct step_pct}
    clockgen         settling          {error_uv}
    noise            noise             {input_uv}
}

set cells {bias bootstrap_switch ota cmfb mdac comparator subadc clockgen}

proc crossing_header {name conditions temp} {
    set models [file join [spice::env PDK_ROOT] ihp-sg13g2 libs.tech ngspice models]
    foreach key {mos res cap vdd} {
        set $key [dict get $conditions $key]
    }
    set lines [list "* crossing $name"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$mos"
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_$mos"
    lappend lines ".lib [file join $models cornerRES.lib] res_$res"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_typ"
    lappend lines ".lib [file join $models cornerDIO.lib] dio_tt"
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd" ".param slow=0"
    return [join $lines \n]
}

proc cells_netlist {dir} {
    global cells
    set stdcells [file join [spice::env PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $stdcells]} {
        error "standard cell netlist $stdcells is missing"
    }
    set text ".include $stdcells\n"
    foreach cell $cells {
        append text [spice::read_file [file join $spice::root circuits $cell.sp]] \n
    }
    set path [file join $dir cells.spice]
    spice::write_file $path $text
    return $path
}

# All "name = number" lines of a log, the last value of each name
proc log_figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One bench at one crossing; writes result.txt in its folder as a dict
proc run_one {crossing bench} {
    global crossings
    set conditions [dict get $crossings $crossing]
    set temp [expr {$bench eq "noise" ? 125 : [dict get $conditions temp]}]
    set dir [file join $spice::root build crossings $crossing $bench]
    file delete -force $dir
    file mkdir $dir
    set result [dict create status failed figures {} note {}]
    set deck_path benches/$bench.sp
    if {![file exists [file join $spice::root $deck_path]]} {
        dict set result note "no deck $deck_path"
    } elseif {[catch {
        set deck [spice::deck $deck_path [crossing_header $crossing $conditions $temp] [cells_netlist $dir]]
        set figures [log_figures [spice::run $dir $bench $deck]]
        if {$bench eq "trim_ac"} {
            lassign [trim::span_step [trim::read_gains [file join $dir gains.dat]]] span step
            dict set figures span_pct $span
            dict set figures step_pct $step
        }
        if {[dict size $figures] == 0} {
            error "no figure printed"
        }
        dict set result figures $figures
        dict set result status ran
    } message]} {
        dict set result note [lindex [split $message \n] 0]
    }
    spice::write_file [file join $dir result.txt] $result
}

proc main {arguments} {
    global crossings benches
    set jobs 2
    if {[lindex $arguments 0] eq "-one"} {
        run_one {*}[lrange $arguments 1 2]
        return 0
    }
    if {[lindex $arguments 0] eq "-jobs"} {
        set jobs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set chosen [expr {[llength $arguments] ? $arguments : [dict keys $crossings]}]
    foreach name $chosen {
        if {![dict exists $crossings $name]} {
            error "unknown crossing $name, known: [dict keys $crossings]"
        }
    }

    # one tclsh a run, at most $jobs at once
    set queue {}
    foreach crossing $chosen {
        foreach {block bench shown} $benches {
            lappend queue [list $crossing $bench]
        }
    }
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open |[list [info nameofexecutable] [info script] -one {*}$job 2>@1] r]
            fconfigure $channel -blocking 0
            lappend running $channel
        }
        after 500
        set still {}
        foreach channel $running {
            read $channel
            if {[eof $channel]} {
                fconfigure $channel -blocking 1
                catch {close $channel}
            } else {
                lappend still $channel
            }
        }
        set running $still
    }

    # table
    set rows {}
    set failed 0
    foreach crossing $chosen {
        foreach {block bench shown} $benches {
            set path [file join $spice::root build crossings $crossing $bench result.txt]
            if {[file exists $path]} {
                set result [spice::read_file $path]
            } else {
                set result [dict create status failed figures {} note "no result"]
            }
            set figures [dict get $result figures]
            set names [expr {[llength $shown] ? $shown : [dict keys $figures]}]
            set parts {}
            foreach name $names {
                if {[dict exists $figures $name]} {
                    lappend parts "$name [format %.4g [dict get $figures $name]]"
                } else {
                    lappend parts "$name missing"
                }
            }
            if {[dict get $result status] ne "ran"} {
                incr failed
                set parts [list "failed: [dict get $result note]"]
            }
            lappend rows [list $crossing $block $bench [join $parts {, }]]
        }
    }
    set text "Crossing, block, bench and figures (schematic, fast mode)\n\n"
    foreach row $rows {
        append text "[join $row { | }]\n"
    }
    spice::write_file [file join $spice::root build crossings table.txt] $text
    puts -nonewline $text
    puts "$failed of [llength $rows] runs failed"
    return [expr {$failed > 0}]
}

exit [main $argv]
