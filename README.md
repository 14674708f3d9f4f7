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
phase. No switch on a comparator input moves while the comparators decide. In cycles 1 to 9 the
comparator clock stays high through phase 2 and resets the comparators when the next phase 1
starts, while their SR latches keep the digit. In cycle 10 it falls with conv when tracking starts
in phase 2, 1.2 ns (fast) to 2.9 ns (slow) after it rose, so the last bit must resolve within that
time. The logic
reads each digit at the rising CLK that ends its phase 2, and b10 at the rising CLK that starts
cycle 11.

| Cycle | Phase 1 | Phase 2 |
|---|---|---|
| 1 | C1 holds the sample, C2 samples the output, d1 latched at the end | amplify with d1 |
| 2 to 9 | C1 holds the residue, C2 samples it, dk latched at the end | amplify with dk |
| 10 | C1 holds r9, b10 latched with the zero threshold at the end | track |
| 11 | track (first-stage and output nodes shorted, trim bridge reset) | track |

DOUT and VALID are presented during cycle 11, one frame after the sampling instant.

## Results

All figures are from the schematic (no layout is extracted yet), in the clean-clone CI run of
2026-12-22 on commit 99c8f6b, whose circuits, benches and scripts are the ones here. An earlier
clean-clone CI run the same day on commit 650a437 gave the same figures. That run
ended with SIGNOFF OPEN and exit status 0, and every failing row is listed in `signoff/pending`.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C), slow_cold (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, -40 C), each in both modes, with six fixed-seed mismatch samples
where a row asks for them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| ramp_typ, least code step, typical | at least 1 code | 64 codes, largest error 1 code | typ, fast mode | met |
| ramp, least code step, every corner | at least 1 code | 64 codes on all eight runs, largest error 1 code | every corner and mode | met |
| gain_untrimmed | at most 1 % | 0.0528 % | fast, fast mode | met |
| gain_trimmed_typ | at most 0.06 % | 0.0107 % | typ, fast mode | met |
| gain_trimmed | at most 0.15 % | 0.0681 % | slow, fast mode | met |
| gain_trimmed_mismatch | at most 0.06 % | 0.0256 % | typ sample 2, slow mode | met |
| trim_span | at least 1.5 % | 1.5027 % | fast, fast mode | met |
| trim_step | at most 0.05 % | 0.04902 % | slow, slow mode | met |
| trim_step_mismatch | at most 0.05 % | 0.04932 % | typ sample 4 | met |
| settling | at most 244 uV | 639.2 uV | slow, fast mode | open (168.5 uV at slow_cold) |
| ota_phase_margin | at least 60 deg | 61.05 deg | fast, fast mode | met |
| cmfb_phase_margin | at least 60 deg | 57.4 deg (first-stage common-mode loop, decision window, outside CI) | slow_cold, fast mode | open (61.00 deg in the CI configurations) |
| startup | at most 1 conversion | 1 on all eight runs | every corner | met |
| noise (estimate from .noise, 125 C, charge kept on the islands) | at most 250 uV | 266.5 uV | fast, fast mode | open (no figure at fast in slow mode) |
| power_fast | at most 1.2 mW | 0.5969 mW | typ | met |
| power_slow | at most 0.4 mW | 0.1425 mW (stretch 0.25 mW met) | typ | met |
| model_agreement, sndr, offset_sndr_loss, sfdr | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | not built |

All eight ramp runs converted the 16 levels; at typical in fast mode to 31, 95, 159, 224, 288,
352, 416, 480, 544, 608, 672, 736, 800, 865, 929 and 993, against 32 + 64 j, and at every corner
and mode within 1 code of 32 + 64 j, with the output common mode within 9.11 mV of VCM at the end
of every first phase 1. The least decision window (comparator clock rise to b2o fall) was 1.07 ns
at fast and 2.1 ns at slow_cold, and the last bit's comparator clock was high for 1.2 ns at fast
and 2.4 ns at slow_cold. The trim search picks code 33 at 27 C typical. The noise row now counts
the charge that the sampling islands keep (246.6 uV at typical, 226.8 uV at slow and slow_cold),
and at fast in slow mode its bench stops at its operating-point check, with the first stage's
common mode 32.2 mV from its reference. The planted cascode fault was caught (hold margin
55.81 degrees at fast in fast mode).

The worst cmfb_phase_margin figure is not from CI. It comes from the stability bench with every
configuration of a conversion (commit 6458d6b), in a single-bench run of 2026-12-22 on the
schematic of the circuit here. The CI stability bench solves only amplify, hold and track. The
open items list the miss as `stability_decision_window`.

A reworked OTA with a 200 uA output stage (commit c8301af) meets settling at every corner
(204.7 uV at slow) and holds 70.6 degrees in every loop configuration, the decision window
included, where the circuit here misses cmfb_phase_margin. It misses start-up at slow_cold
(21.6 mV against 10), so it is not in the circuit yet. These figures are from the
schematic, in single-bench runs of 2026-12-22 on that commit's circuit. The design notes describe it, and the settling line of the open items names it.

The CI run on 99c8f6b took 35 minutes of wall time (2111 s) and 262 CPU-minutes on 8 cores, and a
ramp run took 931 to 1039 ngspice CPU-seconds there. The run on 650a437 took 26 minutes and
195 CPU-minutes, with ramp runs of 703 to 775 CPU-seconds.

The OTA has 57 MOS instance lines, the CMFB 32, the bias 29, each capacitor half 132 (with its
126 trim switches), each of the nine bootstrapped switches 11, each comparator 13 and the
sub-ADC 13 more; the clock generator is 46 kit cells.

## Use

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45,
Icarus Verilog 13, tclsh with tcllib and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last
line reads `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`.

Clone the project into a folder whose whole path is lower case (for example `/work/brecyl`).
ngspice folds the deck to lower case, the path of the logic image for d_cosim with it, so under a
path with capitals the converter benches run without their logic and fail.

Convert the 16-step ramp at the typical corner in fast mode and print its codes, the least code
step and the largest error from the ideal code 32 + 64 j:

    make ramp

It takes about 13 CPU-minutes. The bench's run folder is
`build/signoff/brecyl.sim.ramp/spec/ramp/typ_slow_0.0/`, with the codes in `codes.txt`.
`signoff sim` judges every row that the ramp bench feeds, and model_agreement has no figure
until the real-number model exists. `make ramp` therefore takes its exit status from signoff's
verdict on the rows ramp_typ and ramp alone, and prints the other row as not measured. The bench
itself fails, and prints no figure, when a code is missing or when the output common mode at the
end of any conversion's first phase 1 is more than 10 mV off VCM.

Run the tests (the Tcl measurements and the logic self-check):

    make test

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold,
fast and hot at low supply, MOS against passive corners), outside CI:

    make crossings JOBS=2

The table goes to `build/crossings/table.txt`; the recorded one is in `doc/crossings.rst`.
`make comparator` runs the comparators' trip points against input common mode at every corner
(about 10 CPU-minutes a corner). It exits non-zero, because at 0.40 V of input common mode (and
0.45 V at slow_cold) a decision does not resolve within the deck's 4 ns; the design notes have the
table.

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`, and prints the wall and CPU time of each sign-off run and of
the whole run, which must stay under 80 minutes of wall time on an 8-core machine.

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
