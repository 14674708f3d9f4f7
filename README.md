# Brecyl

Brecyl is a 10-bit cyclic ADC hard macro for IHP SG13G2. It converts a 1 Vpp differential input at
500 kS/s, or at 125 kS/s with every bias at a quarter when SLOW is high. One fully differential
1.5-bit MDAC resolves a redundant digit in each of nine clock cycles and a last comparison gives the
tenth bit, so a conversion takes 11 cycles of the 5.5 MHz clock. The two comparators of the sub-ADC
have overlapping ranges, and digital correction absorbs their offset. The residue gain of 2 is set
by a 6-bit trim on the feedback capacitor, reached through a bridge capacitor because one trim step
is smaller than the smallest MIM capacitor.

The analog circuit is hand-written SPICE on sg13_lv MOS and cap_cmim. The sequencer, the digit
correction and the trim decoder are synthesisable SystemVerilog, which runs inside the transistor
benches through ngspice's d_cosim and Icarus.

```
             +--------------------------- mdac_core ---------------------------+
 INP/INN --> | input switches --> C1 (31 units + bridged 63-element trim)      |
             |                      |  C2 (32 units) <-- VREFP / VCM / VREFN    |
             |                      v                                           |
             |          folded-cascode OTA + switched-capacitor CMFB  --> residue|
             +----------------------------------------------------------------+
                   | C1 bottom plates                  ^ DAC selects
                   v                                   |
             sub-ADC (two StrongARM comparators) --> clock phases and drivers
                   | h, l                              ^ trk, zsel, trim lines
                   v                                   |
             logic (sequencer, correction, trim decoder) --> DOUT[9:0], VALID
 IREF --> bias mirrors (quartered when SLOW is high)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | 1 Vpp differential around VCM |
| VREFP, VREFN, VCM | analog in | 0.80 V, 0.30 V and 0.55 V from the system |
| IREF | analog in | 10 uA reference current into the macro |
| CLK | digital in | 5.5 MHz (1.375 MHz in slow mode), 50 % duty |
| RST_N | digital in | asynchronous reset, active low |
| SLOW | digital in | quarter bias |
| TRIM[5:0] | digital in | feedback trim code, 32 is mid-scale |
| DOUT[9:0], VALID | digital out | code, valid during cycle 11 |

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45,
Icarus Verilog 13, tclsh with tcllib and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last
line reads `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`.

Convert the 16-step ramp at the typical corner and print its codes:

    make && signoff sim signoff/brecyl.toml ramp --corner typ --at slow=0

Run the tests (the Tcl measurements and the logic self-check):

    make test

`bash .ci/run` builds everything, runs the tests and then `signoff run` on every configuration in
`signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, plus `mdac_core.sp` and `adc_core.sp` above them |
| rtl/ | sequencer, correction, trim decoder and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a specification row |
| scripts/ | Tcl: ramp and trim benches, their measurements, the trim element generator |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | tcltest cases and the logic self-check, inputs in `tests/cases/` |
| doc/ | design review, design notes |
