#!/usr/bin/env tclsh
# Writes the graded trim elements of circuits/mdac.sp between its marker lines.
#
# Gain is G(k) = 1 + C2 / (C1 + Ceff(k)) with Ceff(k) = Cb * S(k) / (Cb + S(63) + Cp), where S(k) is
# the sum of the first k elements. We want G to fall by the same step at every code, so element k
# is the increment of Ceff between codes k and k+1, scaled up by the bridge ratio.

set unit_ff   25.0
set c1_ff     [expr {31 * $unit_ff}]
set c2_ff     [expr {32 * $unit_ff}]
set bridge_ff 56.4
set bridge_parasitic_ff 20.0
set step      [expr {0.000485 * 2.0}]
set width_um  2.2
set area_ff_um2 1.5
set edge_ff_um  0.04
set grid_um   0.005

proc ceff {k} {
    global c1_ff c2_ff step
    set gain [expr {1.0 + $c2_ff / $c1_ff - $k * $step}]
    return [expr {$c2_ff / ($gain - 1.0) - $c1_ff}]
}

# Bridge ratio: Ceff(63) = Cb S / (Cb + S + Cp), solved for S
set full [ceff 63]
set sum_ff [expr {$full * ($bridge_ff + $bridge_parasitic_ff) / ($bridge_ff - $full)}]
set ratio [expr {($bridge_ff + $sum_ff + $bridge_parasitic_ff) / $bridge_ff}]

set lines {}
for {set k 0} {$k < 63} {incr k} {
    set element_ff [expr {([ceff [expr {$k + 1}]] - [ceff $k]) * $ratio}]
    # C = 1.5 w l + 0.08 (w + l), solved for l and snapped to the grid
    set length [expr {($element_ff - 2 * $edge_ff_um * $width_um) / ($area_ff_um2 * $width_um + 2 * $edge_ff_um)}]
    set length [expr {round($length / $grid_um) * $grid_um}]
    lappend lines [format "xce%d nb e%d cap_cmim w=%.3fu l=%.3fu mm_ok=1" $k $k $width_um $length]
    lappend lines [format "xmsel%d e%d t%d tp vss sg13_lv_nmos w=0.3u l=0.13u" $k $k $k]
    lappend lines [format "xmoff%d e%d t%d vrefp vdd sg13_lv_pmos w=0.3u l=0.13u" $k $k $k]
}

set path [file join [file dirname [info script]] .. circuits mdac.sp]
set handle [open $path r]
set text [read $handle]
close $handle
set begin "* trim elements, written by scripts/trim_elements.tcl\n"
set end "* end of trim elements\n"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "marker lines not found in $path"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]][join $lines \n]\n[string range $text $last end]"
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts [format "elements %.2f to %.2f fF, sum %.1f fF, bridge ratio %.3f, Ceff(63) %.2f fF" \
    [expr {([ceff 1] - [ceff 0]) * $ratio}] [expr {([ceff 63] - [ceff 62]) * $ratio}] $sum_ff $ratio $full]
