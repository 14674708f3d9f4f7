# Brecyl

Brecyl is a 10-bit cyclic ADC hard macro for IHP SG13G2. It converts a 1 Vpp differential input at
500 kS/s, or at 125 kS/s with every bias at a quarter when SLOW is high. One fully differential
1.5-bit MDAC resolves a redundant digit in each of nine clock cycles and a last comparison gives the
tenth bit, so a conversion takes 11 cycles of the 5.5 MHz clock. The two comparators of the sub-ADC
have overlapping ranges, and digital correction absorbs their offset. The residue gain of 2 is set
by a 6-bit trim on the feedback capacitor, reached through a bridge capacitor because one trim step
is smaller than the smallest MIM capacitor.

The OTA has two stages: a PMOS-input folded cascode without gain boosters, whose common mode is
held by a loop of its own, and a PMOS common-source output stage of 200 uA a side with an NMOS
current-source load, Miller-compensated with 1.5 pF a side through a poly nulling resistor. The
output common mode is held at VCM by a switched-capacitor CMFB whose reference comes from replica
fingers of the output stage.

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
in phase 2, 1.2 to 1.8 ns after it rose, so the last bit must resolve within that time. The logic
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
2026-12-21 on commit b584b49, whose circuits, benches and scripts are the ones here. That run
ended with SIGNOFF OPEN and exit status 0: every failing row is listed in `signoff/pending`.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C), slow_cold (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, -40 C), each in both modes, with six fixed-seed mismatch samples
where a row asks for them. Open rows are listed in `signoff/pending`.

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
| settling | at most 244 uV | 639 uV | slow, fast mode | open (168 uV at slow_cold) |
| ota_phase_margin | at least 60 deg | 61.0 deg | fast, fast mode | met |
| cmfb_phase_margin | at least 60 deg | 61.0 deg | slow_cold, fast mode | met |
| startup | at most 1 conversion | 1 on all eight runs | every corner | met |
| noise (estimate from .noise, 125 C) | at most 250 uV | 237 uV | fast, fast mode | met |
| power_fast | at most 1.2 mW | 0.5969 mW | typ | met |
| power_slow | at most 0.4 mW | 0.1425 mW (stretch 0.25 mW met) | typ | met |
| model_agreement, sndr, offset_sndr_loss, sfdr | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | not built |

All eight ramp runs converted the 16 levels; at typical in fast mode to 31, 95, 159, 224, 288,
352, 416, 480, 544, 608, 672, 736, 800, 865, 929 and 993, against 32 + 64 j, and at every corner
and mode within 1 code of 32 + 64 j, with the output common mode within 9.11 mV of VCM at the end
of every first phase 1. The trim search picks code 33 at 27 C typical, and code 32 on two of the
mismatch samples. The planted cascode fault was caught (hold margin 55.8 degrees at fast in fast
mode).

Converter transients used to stop now and then with "timestep too small, cause unrecorded". The
stops in the supply ramps went when the decks kept the time step short while the clock
generator's two-phase loop resolves near 0.5 V of supply (a source whose corners fall every 1/200
of the ramp; the power deck keeps its unpaced ramp, with which it has always completed). The later
stops all lay exactly on a corner of the clock source, reached by a step as long as the print
step; a source whose corners fall 1.0 to 0.7 ns before every clock edge now keeps that step under
0.7 ns, and with it every ramp, start-up and power run completed, slow_cold in slow mode (which
stopped at 77.09 us) among them. The design notes give the analysis and the attempts.

The sign-off took 503 CPU-minutes (4000 s on 8 cores) in that CI run, and 413 (3334 s) in a
second clean-clone CI run on commit 11d0815, whose decks are the same and whose figures and codes
came out identical; the budget is 300 (642 in the CI run of commit 013043b). The converter decks now run at a truncation tolerance of
7 with a seventh of the charge tolerance, so that the fF nodes keep their control, and at a print
step of a fiftieth of a clock; a ramp run took about 34.5 CPU-minutes under load instead of 46.5,
and a start-up run 4.1 instead of 6.3. The sign-off is still over its budget: the ramp's eight
runs took 276 CPU-minutes and the residue-gain bench 134. The design notes have each bench's share
and the attempts.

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

It takes about RAMP_CPU CPU-minutes. The bench's run folder is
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
(about 30 CPU-minutes a corner).

`bash .ci/run` installs what it needs, builds everything, runs the tests and then `signoff run` on
every configuration in `signoff/`, and prints the wall and CPU time of each sign-off run. A whole
.ci/run must stay under 80 minutes of wall time on an 8-core machine.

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
