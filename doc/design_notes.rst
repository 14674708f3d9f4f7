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
