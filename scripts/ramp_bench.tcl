# Ramp bench: 16 levels across full scale through the converter core and its logic

set here [file dirname [info script]]
source [file join $here spice_run.tcl]
source [file join $here ramp_codes.tcl]

# VCM of the deck (vcm_level) and the operating-point limit on the output common mode
set vcm 0.55
set common_mode_limit_mv 10.0

set vvp [file join $spice::root build brecyl_logic.vvp]
if {![file exists $vvp]} {
    error "$vvp is missing: run make first"
}

# User and system time of the finished child processes, in clock ticks, or
# nothing where /proc is missing
proc child_ticks {} {
    if {[catch {spice::read_file /proc/self/stat} stat]} {
        return {}
    }
    set fields [split [string range $stat [expr {[string last ) $stat] + 2}] end] " "]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}

set dir [spice::env SIGNOFF_DIR]
set header [spice::read_file [spice::env SIGNOFF_HEADER]]
set ticks_before [child_ticks]
set log [spice::run $dir ramp [spice::deck benches/ramp.sp $header [spice::env SIGNOFF_NETLIST]]]
set ticks_after [child_ticks]

# The first conversion only settles the loop, so its code and common mode are dropped
set codes [lrange [ramp::read_codes [file join $dir codes.dat] 17 [spice::env SIGNOFF_VDD]] 1 end]
spice::write_file [file join $dir codes.txt] "[join $codes \n]\n"
set common_modes [lrange [ramp::read_levels $log output_common_mode 17] 1 end]
set common_mode_error [ramp::level_error $common_modes $vcm]

puts "codes: $codes"
puts "min_step_codes = [ramp::min_step $codes]"
puts "max_error_codes = [ramp::max_error $codes]"
puts [format "ocm_error_mv = %.2f" $common_mode_error]
# CPU time of ngspice, at 100 ticks a second
if {$ticks_before ne "" && $ticks_after ne ""} {
    puts [format "ngspice_cpu_s = %.0f" [expr {($ticks_after - $ticks_before) / 100.0}]]
}

if {$common_mode_error > $common_mode_limit_mv} {
    puts stderr [format "output common mode %.2f mV off VCM at the first decision, limit %.0f mV" \
        $common_mode_error $common_mode_limit_mv]
    exit 1
}
