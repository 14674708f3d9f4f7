Crossing runs
=============

Each block's shortest bench was run once, in fast mode on the schematic, at the crossings that
the specification's ranges allow beyond the four sign-off corners. ``make crossings`` runs them
and writes the table to ``build/crossings/table.txt``. The runs below were made on 2026-12-21
from commit 755839b (OTA input pair of 40 um), except the OTA, stability, trim, settling and
noise runs of the last crossing, which ran on commit 710fd04 (input pair of 32 um, as the
circuit stands now). The noise bench runs at 125 C at every crossing, as its row states.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Crossing
     - Conditions
     - Figures
   * - slow_cold
     - ss, 1.08 V, -40 C, res and cap wcs
     - switch Ron 124 to 186 ohm; comparator offset 0.05 mV, decision 1.02 ns; OTA 310 uA,
       gain 82.1 to 83.4 dB over the swing; OTA margin 66.4 deg, CMFB margin 61.8 deg; trim
       span 1.517 %, step 0.0491 %; noise 146 uV; settling stopped at its common-mode check
       (45 mV off VCM)
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res and cap bcs
     - switch Ron 131 to 185 ohm; offset 0.99 mV, decision 0.84 ns; OTA 423 uA, gain 73.1 to
       75.1 dB, static output common mode 9.7 mV low; OTA margin 59.95 deg, CMFB margin
       69.2 deg; span 1.502 %, step 0.0486 %; noise 229 uV; settling 2.5 uV
   * - ss_passives_bcs
     - ss, 1.08 V, 125 C, res and cap bcs
     - switch Ron 155 to 223 ohm; offset 0.05 mV, decision 1.13 ns; OTA 367 uA, gain 77.5 to
       79.4 dB; OTA margin 61.1 deg, CMFB margin 64.7 deg; span 1.502 %, step 0.0486 %; noise
       217 uV; settling 10.4 uV
   * - ff_passives_wcs
     - ff, 1.32 V, -40 C, res and cap wcs
     - switch Ron 65 to 79 ohm, peak terminal stress 1.40 V against 1.32 V; offset 0.99 mV,
       decision 0.46 ns; OTA 423 uA, gain 85.3 to 86.1 dB; OTA margin 60.9 deg, CMFB margin
       68.9 deg; span 1.518 %, step 0.0491 %; noise 174 uV; settling 61.4 uV

The settling figures were read from the run logs. The runner first rejected them, because its
log check took the figure line ``error_uv`` for an ngspice error; the check is fixed and tested.

Four results at the crossings missed a requirement; three are still listed in ``signoff/pending``:

- fast_hot_low: the OTA's gain falls to 73.1 dB at 0.5 V differential against 74 dB, and its
  hold margin is 59.95 degrees with the 40 um pair. Fast devices at 125 C and 1.08 V have the
  lowest output resistance and the least headroom together. The 32 um pair was not run there.
- slow_cold: the settling bench stops at its common-mode check, as at the slow_cold corner of
  the sign-off run (see the design notes). This crossing is the slow_cold corner itself, and it
  is mended: with the input switches opened before tracking and the wider first-stage short, the
  settling bench there gave 168 uV and -2.7 mV of common mode in the sign-off run on commit
  8fb8461, so it left the open items.
- every crossing: the bootstrapped switch's largest voltage between two terminals exceeds the
  supply by 50 to 80 mV (1.40 V at 1.32 V at ff_passives_wcs) during edges of under 100 ps,
  as the first cut's design notes record for the corners.

The comparators' trip points against input common mode (``make comparator``, about 30
CPU-minutes a corner) were not run at the crossings or at the corners in this round.
