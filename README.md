# Brecyl

Brecyl is a 10-bit cyclic ADC hard macro for IHP SG13G2. It converts a 1 Vpp differential input at
500 kS/s, or at 125 kS/s with every bias at a quarter when SLOW is high. One fully differential
1.5-bit MDAC resolves a redundant digit in each of nine clock cycles and a last comparison gives the
tenth bit, so a conversion takes 11 cycles of the 5.5 MHz clock. The two comparators of the sub-ADC
have overlapping ranges, and digital correction absorbs their offset. The residue gain of 2 is set
by a 6-bit trim on the feedback capacitor, reached through a bridge capacitor because one trim step
is smaller than the smallest MIM capacitor.

The OTA has two stages: a PMOS-input folded cascode without gain boosters, whose common mode is
held by a loop of its own, and a PMOS common-source output stage with an NMOS current-source load,
Miller-compensated with 1.5 pF a side through a poly nulling resistor. The output common mode is
held at VCM by a switched-capacitor CMFB.

The analog circuit is hand-written SPICE on sg13_lv MOS and cap_cmim. The sequencer, the digit
correction and the trim decoder are synthesisable SystemVerilog, which runs inside the transistor
benches through ngspice's d_cosim and Icarus.

```
             +--------------------------- mdac_core ---------------------------+
 INP/INN --> | input switches --> C1 (31 units + bridged 63-element trim)      |
             |                      |  C2 (32 units) <-- VREFP / VCM / VREFN    |
             |                      v                                           |
             |    two-stage Miller OTA + switched-capacitor CMFB  --> residue    |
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

## Timing

Phase 1 is CLK high and phase 2 is CLK low. A conversion starts at the rising CLK that ends
cycle 11: the top plates open first, then the input switches one delay cell later, and then C1
goes into feedback and holds the sample. At the end of every phase 1 the C2 top-plate switch opens
first, the comparator clock rises one delay cell later and the comparators latch on the held
output, and four cells after that phase 1 ends, which opens C2's bottom-plate switch and the CMFB's
phase-1 switches. After the non-overlap gap the DAC takes the latched digits for the amplify
phase. No switch on a comparator input moves while the comparators decide. The comparator clock
stays high through phase 2 and resets the comparators when the next phase 1 starts, while their
SR latches keep the digit. The logic reads each digit at the rising CLK that ends its phase 2.

| Cycle | Phase 1 | Phase 2 |
|---|---|---|
| 1 | C1 holds the sample, C2 samples the output, d1 latched at the end | amplify with d1 |
| 2 to 9 | C1 holds the residue, C2 samples it, dk latched at the end | amplify with dk |
| 10 | C1 holds r9, b10 latched with the zero threshold at the end | track |
| 11 | track (first-stage and output nodes shorted, trim bridge reset) | track |

DOUT and VALID are presented during cycle 11, one frame after the sampling instant.

## Results

All figures are from the schematic (no layout is extracted yet), in the sign-off run that
`.ci/run` made on 2026-12-21 on a clean clone of commit 4d20ae4. That run ended in SIGNOFF FAIL:
converter transients with the logic in d_cosim stop at clock edges, and the common mode at
slow_cold misses its check, so several rows that the first cut met have no figure now (see the
design notes). The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C), slow_cold
(ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), each in both modes, with six fixed-seed
mismatch samples where a row asks for them. Open rows are listed in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| ramp_typ, least code step, typical | at least 1 code | no figure, run stopped at 11.1 us | typ, fast mode | missed (met in the first cut) |
| ramp, least code step, every corner | at least 1 code | no figure: 6 runs stop, 2 end in a d_cosim time reversal | every corner | open |
| gain_untrimmed | at most 1 % | 0.0663 % where measured; no figure at slow_cold and fast in slow mode | slow_cold | missed (met in the first cut) |
| gain_trimmed_typ | at most 0.06 % | 0.00925 % | typ, slow mode | met |
| gain_trimmed | at most 0.15 % | 0.0693 % where measured; no figure at slow_cold and fast in slow mode | slow_cold | missed (met in the first cut) |
| gain_trimmed_mismatch | at most 0.06 % | 0.0225 % on 10 samples; no figure on sample 6 | typ sample 6 | missed (met in the first cut) |
| trim_span | at least 1.5 % | 1.5026 % | fast, fast mode | missed: no figure where the transient stopped (slow_cold, fast in slow mode), 1.517 % printed there |
| trim_step | at most 0.05 % | 0.04910 % | slow, slow mode | no figure where the transient stopped, 0.0491 % printed there |
| trim_step_mismatch | at most 0.05 % | 0.05040 % printed on sample 6 | typ sample 6 | open |
| settling | at most 244 uV | 644 uV; slow_cold stops at its common-mode check | slow, fast mode | open |
| ota_phase_margin | at least 60 deg | 61.3 deg | fast, fast mode | met |
| cmfb_phase_margin | at least 60 deg | 61.0 deg | slow_cold, fast mode | met |
| startup | at most 1 conversion | 2 at slow_cold; four runs stopped | slow_cold, fast mode | missed (met in the first cut) |
| noise (estimate from .noise, 125 C) | at most 250 uV | 237 uV | fast, fast mode | met |
| power_fast | at most 1.2 mW | no figure, run stopped (0.600 mW until then) | typ | missed (met in the first cut) |
| power_slow | at most 0.4 mW | no figure, d_cosim time reversal (0.143 mW until then) | typ | missed (met in the first cut) |
| model_agreement, sndr, offset_sndr_loss, sfdr | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | not built |

The cascode-length fault was not caught in that run: with its patch the stability bench stopped
at its operating-point check, and a run without a figure is no catch. The patch now draws the
cascodes 6 um long, which gave 53 degrees at fast in one stability run; it has not been through
a whole sign-off run.

In the sign-off run of the same day on the commit before the input pair went back to 32 um
(755839b), typical and fast in fast mode converted the ramp to 31, 95, 159, 224, 288, 352, 416,
480, 544, 608, 672, 736, 801, 865, 929 and 993 (typical), against 32 + 64 j: a least step of 64
codes and a largest error of 1 code, with the output common mode within 5.3 mV of VCM at the
end of every first phase 1. The trim search picks code 33 at 27 C typical, and code 32 on two of
the mismatch samples.

The CPU time of that CI's sign-off was 229 CPU-minutes (1970 s on 8 cores), against a budget of
300, but six of its eight ramp runs stopped early; a ramp run that completes costs about 25
CPU-minutes under load.

The OTA has 57 MOS instance lines, the CMFB 32, the bias 29, each capacitor half 132 (with its
126 trim switches), each of the nine bootstrapped switches 11, each comparator 13 and the
sub-ADC 13 more; the clock generator is 46 kit cells.

## Use

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45,
Icarus Verilog 13, tclsh with tcllib and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last
line reads `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`.

Convert the 16-step ramp at the typical corner in fast mode and print its codes, the least code
step and the largest error from the ideal code 32 + 64 j:

    make ramp

It takes about 20 CPU-minutes. The bench's run folder is
`build/signoff/brecyl.sim.ramp/spec/ramp/typ_slow_0.0/`, with the codes in `codes.txt`. The exit
status is that of `signoff sim`, which judges every row that the ramp bench feeds. The row
model_agreement has no figure until the real-number model exists, so `make ramp` reports it as not
measured and exits non-zero even when the codes are right; read the printed codes and the rows ramp_typ and ramp instead.
The bench itself fails, and prints no figure, when a code is missing or when the output common
mode at the end of any conversion's first phase 1 is more than 10 mV off VCM.

Run the tests (the Tcl measurements and the logic self-check):

    make test

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold,
fast and hot at low supply, MOS against passive corners), outside CI:

    make crossings JOBS=2

The table goes to `build/crossings/table.txt`; the recorded one is in `doc/crossings.rst`.
`make comparator` runs the comparators' trip points against input common mode at every corner
(about 30 CPU-minutes a corner).

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`, and prints the CPU time of each sign-off run. The whole
sign-off must stay under 300 CPU-minutes as printed on an 8-core machine.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, plus `mdac_core.sp` and `adc_core.sp` above them |
| rtl/ | sequencer, correction, trim decoder and the d_cosim wrapper |
| benches/ | ngspice testbenches, one a specification row |
| scripts/ | Tcl: ramp and trim benches, their measurements, the trim element generator, the crossing runner |
| signoff/ | sign-off configuration, locked limits and the open items |
| tests/ | tcltest cases and the logic self-check, inputs in `tests/cases/` |
| doc/ | design review, design notes, crossing runs |
