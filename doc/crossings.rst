Crossing runs
=============

The five corners of the specification's table move the transistors, the passives, the supply and the temperature to their ends in fixed combinations. Before the corners count as closed, the shortest bench of each block also runs at the crossings that the specification's ranges allow but those corners leave out. These runs take a few minutes and stay outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ss_cold_low
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - -40 C
     - bcs

Note that ss_cold_low is the slow corner of the sign-off, repeated so that the slow and cold pair is complete at both supply ends. ff_cold_low is the fast and cold corner at the least supply, where the branch current is least. Its THD is also a row of the sign-off with 40 mismatch samples.

Running the crossings
---------------------

You run them from the project's root with::

    make crossings

The target calls ``python3 -m linquad.crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for the trim, supply, op, switch and stability benches at every crossing, one simulation at a time. ``benches/crossings.toml`` includes ``signoff/linquad.toml`` and adds only the crossings, so the cells, SPICE options, benches and rows are exactly those of the sign-off. It is kept out of ``signoff/`` because CI runs every configuration there. The script writes the table below to ``build/crossings/table.rst``, keeps the log of each run beside it, and exits with an error when a row misses or a run fails.

Each cell gives the worst figure of both ranges as the sign-off tool judged it against the row's limit. The rows quadrature_typ and supply hold at the typical corner only, so their figures are shown and marked n/a. The trimmed code is the one the trim bench chose, and two codes such as 4..5 mean that the two ranges chose different codes.

Results
-------

The table is the output of one run of ``make crossings`` on the circuit of this commit, with the core and the bank simulated from their C-only extraction and the other blocks as schematics with estimated wire loads. All 40 runs completed and no applicable row missed. The closest calls are THD of 0.93 % at ff_cold_low and 0.92 % at ss_bcs_cold, where the trim takes code 0 or 1 at the bottom of the DAC, a lag shift over the supply of 0.93 degree at ss_bcs_cold, MO 9.0 mV above its saturation voltage at ff_wcs_cold and ff_cold_low (code 0), and a supply of 109 to 138 uA at the fast and hot crossings, where the supply row does not apply. An earlier run of the same crossings, with the damper's resistor at 62 kOhm and MO at 25 fingers, missed THD at ss_bcs_cold with 1.015 % in the high range, which the present damper mends.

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
   * - trimmed code (trim)
     - 0 to 15
     - 4
     - 4
     - 7..8
     - 1
     - 8..9
     - 3
     - 12
     - 0..1
   * - quadrature_typ (trim)
     - at least 86, at most 94 deg
     - 89.116 n/a
     - 88.299 n/a
     - 89.538 n/a
     - 92.184 n/a
     - 89.133 n/a
     - 90.728 n/a
     - 90.68 n/a
     - 92.454 n/a
   * - phase (trim)
     - at least 86, at most 94 deg
     - 89.116 pass
     - 88.299 pass
     - 89.538 pass
     - 92.184 pass
     - 89.133 pass
     - 90.728 pass
     - 90.68 pass
     - 92.454 pass
   * - flatness (trim)
     - at most 1.5 dB
     - 0.38543 pass
     - 0.39181 pass
     - 0.37785 pass
     - 0.32982 pass
     - 0.30495 pass
     - 0.38576 pass
     - 0.26558 pass
     - 0.29957 pass
   * - thd (trim)
     - at most 1 %
     - 0.68237 pass
     - 0.66444 pass
     - 0.42237 pass
     - 0.91923 pass
     - 0.39708 pass
     - 0.68946 pass
     - 0.33153 pass
     - 0.92663 pass
   * - supply (trim)
     - at most 100 uA
     - 78.769 n/a
     - 79.859 n/a
     - 108.96 n/a
     - 57.741 n/a
     - 114.85 n/a
     - 73.497 n/a
     - 138.29 n/a
     - 58.449 n/a
   * - gain (trim)
     - at least -1.5, at most 1.5 dB
     - -0.69429 pass
     - -0.58437 pass
     - 0.44129 pass
     - -1.0912 pass
     - -0.27573 pass
     - -0.36767 pass
     - 0.57196 pass
     - -0.71619 pass
   * - load_dc (trim)
     - at least -5, at most 5 uA
     - 3.1494 pass
     - 2.9125 pass
     - -3.2134 pass
     - 2.5309 pass
     - -1.1365 pass
     - 1.0514 pass
     - -4.1262 pass
     - 1.0119 pass
   * - supply_total (trim)
     - at most 100 uA
     - 88.731 n/a
     - 89.822 n/a
     - 118.93 n/a
     - 67.704 n/a
     - 124.82 n/a
     - 83.466 n/a
     - 148.27 n/a
     - 68.418 n/a
   * - supply_shift (supply)
     - at most 1 deg
     - 0.87401 pass
     - 0.87401 pass
     - 0.40139 pass
     - 0.93278 pass
     - 0.45557 pass
     - 0.78062 pass
     - 0.40611 pass
     - 0.82149 pass
   * - sink_headroom (op)
     - at least 50 mV
     - 272.82 pass
     - 273.72 pass
     - 85.793 pass
     - 272.82 pass
     - 165.95 pass
     - 192.74 pass
     - 86.387 pass
     - 192.11 pass
   * - output_headroom (op)
     - at least 0.3 V
     - 0.40456 pass
     - 0.40431 pass
     - 0.39064 pass
     - 0.40456 pass
     - 0.39642 pass
     - 0.40165 pass
     - 0.3904 pass
     - 0.40182 pass
   * - mo_headroom (op)
     - at least 0 mV
     - 17.073 pass
     - 17.033 pass
     - 17.001 pass
     - 17.073 pass
     - 24.594 pass
     - 8.989 pass
     - 17.174 pass
     - 8.9873 pass
   * - cascode_headroom (op)
     - at least 0 mV
     - 145.3 pass
     - 142.95 pass
     - 12.526 pass
     - 145.3 pass
     - 11.25 pass
     - 144.51 pass
     - 11.555 pass
     - 145.79 pass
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
   * - loop_stability (stability)
     - at least 45 deg
     - 96.94 pass
     - 95.585 pass
     - 97.958 pass
     - 95.809 pass
     - 98.771 pass
     - 95.318 pass
     - 98.321 pass
     - 94.688 pass
