#!/usr/bin/env tclsh
# Writes the bridge capacitor and the graded trim elements of circuits/mdac.sp between its marker lines.
#
# Gain is G(k) = 1 + C2 / (C1 + Ceff(k)) with Ceff(k) = Cb * S(k) / (Cb + S(63) + Cp), where S(k) is
# the sum of the first k elements and Cp the bridge node's load other than MIM. Code 0 gives
# 1 + 32/31, and every code lowers the gain by the same fraction of the code-32 gain, so element k
# is the increment of Ceff between codes k and k+1, scaled up by the bridge ratio.

set unit_ff   25.0
set c1_ff     [expr {31 * $unit_ff}]
set c2_ff     [expr {32 * $unit_ff}]
set step_fraction 0.000487

# MIM: C = 1.5 w l + 0.04 per um of perimeter, sizes on a 5 nm grid
set area_ff_um2 1.5
set edge_ff_um  0.04
set grid_um     0.005
set width_um    2.2

# The bridge sets the ratio of an element to the Ceff step it makes, near 6 here. A step then
# carries its element's own mismatch, about 0.6 % for these sizes, averaged over the two halves.
set bridge_um   6.40

# Bridge node load besides the MIM plates: the 20 fF wire estimate of circuits/mdac.sp and the
# reset switch's drain. The 0.7 fF of the drain was fitted to the schematic's .ac at typical.
set bridge_parasitic_ff 20.7

proc mim_ff {width length} {
    global area_ff_um2 edge_ff_um
    return [expr {$area_ff_um2 * $width * $length + 2 * $edge_ff_um * ($width + $length)}]
}

set bridge_ff [mim_ff $bridge_um $bridge_um]
set gain_0 [expr {1.0 + $c2_ff / $c1_ff}]
set step [expr {$step_fraction * $gain_0 / (1.0 + 32 * $step_fraction)}]

proc ceff {k} {
    global c1_ff c2_ff step gain_0
    return [expr {$c2_ff / ($gain_0 - $k * $step - 1.0) - $c1_ff}]
}

# Bridge ratio: Ceff(63) = Cb S / (Cb + S + Cp), solved for S
set full [ceff 63]
if {$full >= $bridge_ff} {
    error "bridge capacitor of $bridge_ff fF cannot reach $full fF"
}
set sum_ff [expr {$full * ($bridge_ff + $bridge_parasitic_ff) / ($bridge_ff - $full)}]
set ratio [expr {($bridge_ff + $sum_ff + $bridge_parasitic_ff) / $bridge_ff}]

set lines [list [format "xcb nb b1 cap_cmim w=%.2fu l=%.2fu mm_ok=1 ; %.1f fF" \
    $bridge_um $bridge_um $bridge_ff]]
set smallest {}
set largest {}
for {set k 0} {$k < 63} {incr k} {
    set element_ff [expr {([ceff [expr {$k + 1}]] - [ceff $k]) * $ratio}]

    # A length on the grid alone leaves an element up to 0.17 % off, so each element takes
    # the width within 50 nm of the nominal whose snapped length comes nearest.
    set best {}
    for {set offset -10} {$offset <= 10} {incr offset} {
        set width [expr {$width_um + $offset * $grid_um}]
        set length [expr {($element_ff - 2 * $edge_ff_um * $width) / ($area_ff_um2 * $width + 2 * $edge_ff_um)}]
        set length [expr {round($length / $grid_um) * $grid_um}]
        set error [expr {abs([mim_ff $width $length] - $element_ff)}]
        if {$best eq "" || $error < [lindex $best 0] - 1e-9} {
            set best [list $error $width $length]
        }
    }
    lassign $best error width length
    set drawn [mim_ff $width $length]
    if {$smallest eq "" || $drawn < $smallest} {
        set smallest $drawn
    }
    if {$largest eq "" || $drawn > $largest} {
        set largest $drawn
    }
    lappend lines [format "xce%d nb e%d cap_cmim w=%.3fu l=%.3fu mm_ok=1" $k $k $width $length]
    lappend lines [format "xmsel%d e%d t%d tp vss sg13_lv_nmos w=0.3u l=0.13u" $k $k $k]
    lappend lines [format "xmoff%d e%d t%d vrefp vdd sg13_lv_pmos w=0.3u l=0.13u" $k $k $k]
}

set path [file join [file dirname [info script]] .. circuits mdac.sp]
set handle [open $path r]
set text [read $handle]
close $handle
set begin "* bridge capacitor and trim elements, written by scripts/trim_elements.tcl\n"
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
puts [format "bridge %.2f fF, elements %.2f to %.2f fF, sum %.1f fF, ratio %.3f, Ceff(63) %.2f fF, step %.6f" \
    $bridge_ff $smallest $largest $sum_ff $ratio $full $step]
