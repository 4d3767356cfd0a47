Crossing runs
=============

The five corners of the specification's table move the transistors, the passives, the supply and the temperature to their ends in fixed combinations. Before the corners count as closed, the shortest bench of each block also runs at the crossings that the specification's ranges allow but those corners leave out. These runs take about 40 minutes and stay outside CI. They run IREF mode only. The tracking mode's benches are not in the crossings yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - ss_cold_low
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - wcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - -40 C
     - bcs
     - bcs
   * - ss_split_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - bcs
   * - ff_split_cold
     - ff
     - 1.08 V
     - -40 C
     - wcs
     - bcs
   * - ss_split_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - wcs
   * - ff_split_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - wcs

Note that ss_cold_low is the slow corner of the sign-off, repeated so that the slow and cold pair is complete at both supply ends. ff_cold_low is the fast and cold corner at the least supply, where the branch current is least. Its THD is also a row of the sign-off with 40 mismatch samples. The four split crossings part the resistor and capacitor corners, which the kit sets apart. The damper's rppd is in the signal path of the high range, so the cold pair puts a large R against the smallest C', where the high range trims near the bottom of the DAC, and the hot pair the opposite. The HBT corner follows the transistors and has no device in the macro.

Running the crossings
---------------------

You run them from the project's root with::

    make crossings

The target calls ``python3 -m linquad.crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for the trim, supply, op, switch and stability benches at every crossing, six runs at a time, each on one core and in its own folder under ``build/crossings/runs/``. It then runs the thd bench with its 40 fixed-seed mismatch samples at each of the four split crossings, six samples at a time, and judges its row there. ``benches/crossings.toml`` includes ``signoff/linquad.toml`` and adds only the crossings, so the cells, SPICE options, benches and rows are exactly those of the sign-off. It is kept out of ``signoff/`` because CI runs every configuration there. The script writes the table below to ``build/crossings/table.rst``, keeps the log of each run beside it, and exits with an error when a row misses or a run fails. A whole run takes about 50 minutes on eight cores, most of it the 160 THD samples.

Each cell gives the worst figure of both ranges as the sign-off tool judged it against the row's limit. The rows that hold at the typical corner only (quadrature_typ and the supply rows) show their figures marked n/a. The THD row of the thd bench gives the worst of its 80 figures (40 samples in both ranges) followed by the least. The trimmed code is the one the trim bench chose, and two codes such as 4..5 mean that the two ranges chose different codes.

Results
-------

The table is the output of one run of ``make crossings`` on the circuit of this commit, with the core and the bank simulated from their C-only extraction and the other blocks as schematics with estimated wire loads. All 60 single runs and the four sampled runs completed in 36 minutes, and no applicable row missed.

The closest calls are THD at the bottom of the DAC, where the trim takes code 0 or 1. The low range at code 0 reads 0.92 % at ff_cold_low and ff_split_cold, and its worst mismatch sample at ff_split_cold reads 0.933 %, the same as at the fast, cold, low-supply row of the sign-off, because the damper and its resistor are off in the low range. The high range at ss_split_cold, the pairing of a large R and the smallest C', trims to code 1 and reads 0.862 % nominal and 0.780 to 0.896 % over its 40 samples, against 0.840 % at ss_bcs_cold where rppd is at bcs. At ff_split_cold the high range reads 0.809 to 0.892 % over 40 samples. Every sample stays within the 1 % limit, but the aim of 0.8 % is not reached at any of the cold crossings. The hot split crossings read at most 0.31 %. The thd bench runs at the four split crossings only, so its row reads not run at the others.

The other close calls are the gain of -1.18 dB at ss_bcs_cold and -1.05 dB at ss_split_cold in the high range, a lag shift over the supply of 0.86 degree at ss_split_cold, MO 9.1 mV above its saturation voltage at ff_wcs_cold (code 0), the output cascode 9.7 mV above its own at ss_bcs_hot and ss_split_hot (code 15), and a load DC of -4.33 uA at ff_wcs_hot. The supply of 106 to 147 uA at the fast and hot crossings lies where the supply rows do not apply.

An earlier run of the first eight crossings, with the damper's resistor at 62 kOhm and MO at 25 fingers, missed THD at ss_bcs_cold with 1.015 % in the high range, which the present damper mends. Before the trim bench let the chain settle for 20 us, ss_split_cold read 0.989 % in the high range, most of it the bias lines' power-up tail (see the design review, K2).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ff_cold_low
     - ss_split_cold
     - ff_split_cold
     - ss_split_hot
     - ff_split_hot
   * - trimmed code (trim)
     - 0 to 15
     - 4
     - 3..4
     - 7..8
     - 1
     - 8..9
     - 3
     - 12..13
     - 0..1
     - 1
     - 0..1
     - 13..14
     - 12..13
   * - quadrature_typ (trim)
     - at least 86, at most 94 deg
     - 88.782 n/a
     - 91.545 n/a
     - 89.879 n/a
     - 91.76 n/a
     - 89.195 n/a
     - 90.844 n/a
     - 89.007 n/a
     - 92.472 n/a
     - 91.499 n/a
     - 92.472 n/a
     - 89.593 n/a
     - 89.519 n/a
   * - phase (trim)
     - at least 86, at most 94 deg
     - 88.782 pass
     - 91.545 pass
     - 89.879 pass
     - 91.76 pass
     - 89.195 pass
     - 90.844 pass
     - 89.007 pass
     - 92.472 pass
     - 91.499 pass
     - 92.472 pass
     - 89.593 pass
     - 89.519 pass
   * - flatness (trim)
     - at most 1.5 dB
     - 0.4466 pass
     - 0.44037 pass
     - 0.48089 pass
     - 0.35789 pass
     - 0.33919 pass
     - 0.36649 pass
     - 0.25737 pass
     - 0.3134 pass
     - 0.42245 pass
     - 0.33281 pass
     - 0.27002 pass
     - 0.24879 pass
   * - thd (trim)
     - at most 1 %
     - 0.602 pass
     - 0.62294 pass
     - 0.42434 pass
     - 0.84029 pass
     - 0.39559 pass
     - 0.65899 pass
     - 0.30801 pass
     - 0.92189 pass
     - 0.86158 pass
     - 0.92188 pass
     - 0.28767 pass
     - 0.30243 pass
   * - supply (trim)
     - at most 100 uA
     - 77.867 n/a
     - 78.841 n/a
     - 106.37 n/a
     - 57.148 n/a
     - 112.71 n/a
     - 72.015 n/a
     - 141.87 n/a
     - 57.351 n/a
     - 57.148 n/a
     - 57.351 n/a
     - 146.87 n/a
     - 140.86 n/a
   * - gain (trim)
     - at least -1.5, at most 1.5 dB
     - -0.77008 pass
     - -0.65076 pass
     - 0.4562 pass
     - -1.1785 pass
     - -0.29316 pass
     - -0.37854 pass
     - 0.58942 pass
     - -0.7373 pass
     - -1.0452 pass
     - -0.60839 pass
     - 0.27066 pass
     - 0.49892 pass
   * - load_dc (trim)
     - at least -5, at most 5 uA
     - 3.1206 pass
     - 2.8896 pass
     - -3.2031 pass
     - 2.5046 pass
     - -1.1636 pass
     - 1.0539 pass
     - -4.3298 pass
     - 1.0056 pass
     - 2.5044 pass
     - 1.0055 pass
     - -1.7203 pass
     - -4.2511 pass
   * - supply_total (trim)
     - at most 100 uA
     - 87.83 n/a
     - 88.804 n/a
     - 116.34 n/a
     - 67.111 n/a
     - 122.68 n/a
     - 81.984 n/a
     - 151.84 n/a
     - 67.32 n/a
     - 67.111 n/a
     - 67.32 n/a
     - 156.84 n/a
     - 150.84 n/a
   * - supply_next (trim)
     - at most 100 uA
     - 84.741 n/a
     - 85.819 n/a
     - 113.29 n/a
     - 64.071 n/a
     - 119.57 n/a
     - 79.05 n/a
     - 148.8 n/a
     - 64.337 n/a
     - 64.071 n/a
     - 64.337 n/a
     - 153.66 n/a
     - 147.74 n/a
   * - supply_next_aim (trim)
     - at most 95 uA
     - 84.741 n/a
     - 85.819 n/a
     - 113.29 n/a
     - 64.071 n/a
     - 119.57 n/a
     - 79.05 n/a
     - 148.8 n/a
     - 64.337 n/a
     - 64.071 n/a
     - 64.337 n/a
     - 153.66 n/a
     - 147.74 n/a
   * - supply_shift (supply)
     - at most 1 deg
     - 0.80429 pass
     - 0.80429 pass
     - 0.36327 pass
     - 0.8554 pass
     - 0.41502 pass
     - 0.71676 pass
     - 0.36992 pass
     - 0.75446 pass
     - 0.864 pass
     - 0.76042 pass
     - 0.45071 pass
     - 0.36494 pass
   * - sink_headroom (op)
     - at least 50 mV
     - 272.5 pass
     - 273.44 pass
     - 85.986 pass
     - 272.5 pass
     - 165.86 pass
     - 192.73 pass
     - 86.611 pass
     - 192.07 pass
     - 272.5 pass
     - 192.07 pass
     - 165.86 pass
     - 85.986 pass
   * - output_headroom (op)
     - at least 0.3 V
     - 0.40451 pass
     - 0.40428 pass
     - 0.39065 pass
     - 0.40451 pass
     - 0.39636 pass
     - 0.40165 pass
     - 0.39044 pass
     - 0.4018 pass
     - 0.40451 pass
     - 0.4018 pass
     - 0.39636 pass
     - 0.39065 pass
   * - mo_headroom (op)
     - at least 0 mV
     - 18.296 pass
     - 17.974 pass
     - 17.419 pass
     - 18.296 pass
     - 25.973 pass
     - 9.0667 pass
     - 17.394 pass
     - 9.3051 pass
     - 18.296 pass
     - 9.3051 pass
     - 25.973 pass
     - 17.419 pass
   * - cascode_headroom (op)
     - at least 0 mV
     - 144.61 pass
     - 142.7 pass
     - 11.893 pass
     - 144.61 pass
     - 9.6641 pass
     - 144.97 pass
     - 11.321 pass
     - 145.86 pass
     - 144.61 pass
     - 145.86 pass
     - 9.6641 pass
     - 11.893 pass
   * - switch_on_resistance (switch)
     - at most 100 Ohm
     - 79.467 pass
     - 14.464 pass
     - 25.956 pass
     - 79.467 pass
     - 51.348 pass
     - 10.61 pass
     - 11.573 pass
     - 31.578 pass
     - 79.467 pass
     - 31.578 pass
     - 51.348 pass
     - 25.956 pass
   * - loop_stability (stability)
     - at least 45 deg
     - 96.993 pass
     - 95.608 pass
     - 97.933 pass
     - 95.842 pass
     - 98.766 pass
     - 95.31 pass
     - 98.281 pass
     - 94.685 pass
     - 95.236 pass
     - 94.106 pass
     - 100.49 pass
     - 99.636 pass
   * - thd_cold_low_supply (thd)
     - at most 1 %
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.89594 (least 0.77557) pass
     - 0.93324 (least 0.79116) pass
     - 0.29435 (least 0.27675) pass
     - 0.31244 (least 0.29532) pass
