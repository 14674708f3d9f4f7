Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix.

Supply node lost inside the MDAC core
-------------------------------------

The OTA inside ``mdac_core`` drew no current in the first static decks, although the same OTA
worked at the top level. The supply ports stood last in subcircuit lists of 140 and 165 nodes.
ngspice treats a node beyond the 99th of an instance line as a parameter name when a parameter
of that name exists, so ``vdd`` became the value of ``.param vdd`` and the OTA's supply a new,
floating node. The wide subcircuits (``mdac``, ``mdac_core``, ``adc_core``) now list ``vdd vss``
first, and no node is named after a bench parameter (the input level is ``vcm_level``).

Static decks without an operating point
---------------------------------------

The .ac and .noise decks hold one phase of a switched-capacitor circuit, where the top plates,
the bridge nodes and the CMFB control node only have capacitors to the rest of the circuit. The
operating point failed after eight minutes of gmin and source stepping. The decks now set
``.option rshunt=1e12`` and add the DC paths that the stored charge gives in operation: 1 Gohm
dividers from each output to its top plate and a resistive output average, shifted by a bench
source that two operating points adjust, into the CMFB node. A first try with 1 Tohm dividers put
the top plates at 0.46 V instead of 0.3 V, because the gate leakage of the input pair is a few pA.

Logic bridges
-------------

With ``in_low`` below ``in_high`` the XSPICE adc_bridge gives an unknown level on every clock
edge, and the Verilog counter saw two rising edges each time. The bridges into the logic use one
threshold at half the supply. Ports wider than 32 bits hung the Icarus co-simulation, so the
139-bit output is five ports in the wrapper.

OTA gain of a plain folded cascode
----------------------------------

The first OTA, a plain folded cascode with 1 um devices, reached only 45 to 51 dB, because the
NMOS gm/gds in this kit is 20 to 40 at the currents and drain voltages that the 1.08 V supply
leaves. A local booster on each NMOS cascode (a PMOS-input stage with an 8 um mirror) holds the
fold node on ``vfold`` from the bias block and gives 68 to 78 dB. The PMOS side is not boosted,
because its intrinsic gain is five times higher and it has no headroom for a booster. The first
booster gave only 17 dB because its output device sat in triode, which a wider, low-Vgs NMOS
cascode fixed. The boosters cost CMFB phase margin (52 degrees at slow_cold in fast mode).

Mirror thresholds follow finger width
-------------------------------------

The first bias left the OTA nearly off. PMOS threshold in this kit moves by about 0.2 V between a
10 um and an 80 um finger, so a mirror of unequal finger widths does not copy its current. Every
mirror now uses one finger width per device type (5 um NMOS, 10 um PMOS) and sets its ratio with
``ng`` and ``m``.

Comparator
----------

Kickback landed unequally on the signal inputs (0.8 pF) and on the reference taps (100 fF), which
moved the trip point by 28 mV. MOS decoupling on every reference pin fixed it, sized (6 by 6 um)
so that the references are not stiffer than the inputs, which had pushed the thresholds to
134 mV. A NAND latch that loaded the two StrongARM nodes unequally gave several mV of hysteresis,
so the latch is now a NOR pair behind inverter buffers. Input devices of 8/1 um bring the offset
sigma to about 9 mV.

Bootstrapped switch stress
--------------------------

The gate pull-down of the bootstrapped switch first had one cascode gated from the supply, which
left the bottom device at the input level plus a threshold above VDD. A second cascode gated from
the boost node keeps every device within VDD, except for edges of under 100 ps that reach 80 mV
above it.

Simulation time
---------------

The first 16-step ramp ran at about 75 s of CPU for each microsecond of circuit time, so the
ramp took close to an hour. Two causes were found. The 252 trim switches are static but are
evaluated at every iteration like the rest, which is 45 % of the load time. The clock generator
and the comparators switch many gates one after another at each clock edge, and ngspice's default
local truncation control then takes about 1,800 time points a microsecond. The converter benches
(ramp, power, start-up) now relax the truncation and charge tolerances (``trtol=20``,
``chgtol=1e-13``, ``reltol=2e-3``), which halves the time points, while the residue-gain and
settling benches keep tight tolerances because their figures are differences of a few hundred
microvolts.

Ramp runs that stop early
-------------------------

With trapezoidal integration and the loose truncation and charge tolerances, four of the eight
ramp runs of the first full sign-off stopped with "timestep too small": fast and slow_cold in
slow mode within the first 20 ns of the supply ramp, typical in slow mode at 18 us and slow in
fast mode at 8 us. The same start-up passed with gear integration at those settings, in a short
trial at fast in slow mode. The ramp row is open until the runs complete at every corner.

Code errors of 32 to 96 codes
-----------------------------

The ramp at typical is monotonic, but levels 12 and 15 convert 32 and 8 codes high, and at the
fast corner levels 2 and 3 both convert to 256, 96 codes above level 2. An error of 32 codes or
more is a digit decision that the redundancy did not absorb, so one residue left the plus or minus
Vref range or one DAC level was wrong in that cycle. The cause has not been found yet. The
real-number model and its agreement row will locate it.
