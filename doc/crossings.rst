Crossing runs
=============

Each block's shortest bench was run once, in fast mode on the schematic, at the crossings that
the specification's ranges allow beyond the four sign-off corners. ``make crossings`` runs them
and writes the table to ``build/crossings/table.txt``. The runs below were made on 2026-12-22 on
the circuits of commit 650a437, 28 runs in 4 min 53 s on 8 cores (25.7 CPU-minutes), 0 failed.
The noise bench runs at 125 C at every crossing, as its row states. In the first of these runs
the runner handed the crossing's own temperature to the noise deck at slow_cold and
ff_passives_wcs (-40 C), because ``dict with`` overwrote the temperature argument. The runner is
fixed, and those two crossings were run again (14 runs, 5 min 36 s); their noise figures below
come from that second run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Crossing
     - Conditions
     - Figures
   * - slow_cold
     - ss, 1.08 V, -40 C, res and cap wcs
     - switch Ron 124 to 186 ohm; comparator offset 0.05 mV, decision 1.02 ns; OTA 310 uA,
       gain 81.4 to 82.7 dB over the swing; OTA margin 69.2 deg, CMFB margin 61.0 deg; trim
       span 1.517 %, step 0.0490 %; settling 168.5 uV; noise 226.8 uV
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res and cap bcs
     - switch Ron 131 to 185 ohm; offset 0.99 mV, decision 0.84 ns; OTA 424 uA, gain 72.4 to
       74.5 dB, static output common mode 9.7 mV low; OTA margin 61.5 deg, CMFB margin
       68.9 deg; span 1.502 %, step 0.0485 %; settling 10.1 uV; noise 259.2 uV
   * - ss_passives_bcs
     - ss, 1.08 V, 125 C, res and cap bcs
     - switch Ron 155 to 223 ohm; offset 0.05 mV, decision 1.13 ns; OTA 368 uA, gain 76.9 to
       78.7 dB; OTA margin 62.6 deg, CMFB margin 62.3 deg; span 1.502 %, step 0.0485 %;
       settling 32.8 uV; noise 248.8 uV
   * - ff_passives_wcs
     - ff, 1.32 V, -40 C, res and cap wcs
     - switch Ron 65 to 79 ohm, peak terminal stress 1.40 V against 1.32 V; offset 0.99 mV,
       decision 0.46 ns; OTA 423 uA, gain 85.3 to 86.1 dB; OTA margin 60.8 deg, CMFB margin
       68.9 deg; span 1.518 %, step 0.0490 %; settling 61.0 uV; noise 246.6 uV

Three results at the crossings miss a requirement, and each is listed in ``signoff/pending``:

- fast_hot_low: the OTA's gain falls to 72.4 dB at 0.5 V differential against 74 dB. Fast
  devices at 125 C and 1.08 V have the lowest output resistance and the least headroom together.
  The hold margin, 59.95 degrees in the earlier run with the 40 um pair, is 61.5 degrees with the
  32 um pair.
- fast_hot_low: the noise, counted as the charge the sampling islands keep, is 259.2 uV against
  250 uV. The noise row misses at the fast corner as well.
- every crossing: the bootstrapped switch's largest voltage between two terminals exceeds the
  supply by 48 to 81 mV (1.40 V at 1.32 V at ff_passives_wcs) during edges of under 100 ps,
  as the first cut's design notes record for the corners.

The comparators' trip points against input common mode were run at the four corners and are in
the design notes. They were not run at the crossings.
