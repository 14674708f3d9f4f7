# Ramp bench: 16 levels across full scale through the converter core and its logic

set here [file dirname [info script]]
source [file join $here spice_run.tcl]
source [file join $here ramp_codes.tcl]

set vvp [file join $spice::root build brecyl_logic.vvp]
if {![file exists $vvp]} {
    error "$vvp is missing: run make first"
}

set dir [spice::env SIGNOFF_DIR]
set header [spice::read_file [spice::env SIGNOFF_HEADER]]
spice::run $dir ramp [spice::deck benches/ramp.sp $header [spice::env SIGNOFF_NETLIST]]

# The first conversion only settles the loop, so its code is dropped
set codes [lrange [ramp::read_codes [file join $dir codes.dat] 17 [spice::env SIGNOFF_VDD]] 1 end]
spice::write_file [file join $dir codes.txt] "[join $codes \n]\n"
puts "codes: $codes"
puts "min_step_codes = [ramp::min_step $codes]"
