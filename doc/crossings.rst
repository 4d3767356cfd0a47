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

Note that ss_cold_low is the slow corner of the sign-off, repeated so that the slow and cold pair is complete at both supply ends.

Running the crossings
---------------------

You run them from the project's root with::

    make crossings

The target calls ``python3 -m linquad.crossings``, which runs ``signoff sim benches/crossings.toml BENCH --corner CROSSING`` for the trim, op, switch and stability benches at every crossing, one simulation at a time. ``benches/crossings.toml`` includes ``signoff/linquad.toml`` and adds only the crossings, so the cells, SPICE options, benches and rows are exactly those of the sign-off. It is kept out of ``signoff/`` because CI runs every configuration there. The script writes the table below to ``build/crossings/table.rst``, keeps the log of each run beside it, and exits with an error when a row misses or a run fails.

Each cell gives the worst figure of both ranges as the sign-off tool judged it against the row's limit. The rows quadrature_typ and supply hold at the typical corner only, so their figures are shown and marked n/a. The trimmed code is the one the trim bench chose, and two codes such as 4..5 mean that the two ranges chose different codes.

Results
-------

The table is the output of one run of ``make crossings`` on the circuit of this commit, with the core and the bank simulated from their C-only extraction and the other blocks as schematics with estimated wire loads. All 28 runs completed and no applicable row missed. The closest calls are THD of 0.91 % at ss_bcs_cold, where the trim takes codes 1 and 2, the output cascode 4.6 mV above its saturation voltage at ff_wcs_hot (code 15), and a supply of 104.5 to 136 uA at the fast and hot crossings, where the supply row does not apply.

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
   * - trimmed code (trim)
     - 0 to 15
     - 4..5
     - 4
     - 7..8
     - 1..2
     - 8..9
     - 3
     - 12
   * - quadrature_typ (trim)
     - at least 86, at most 94 deg
     - 88.423 n/a
     - 88.869 n/a
     - 89.48 n/a
     - 91.445 n/a
     - 90.613 n/a
     - 89.088 n/a
     - 89.117 n/a
   * - phase (trim)
     - at least 86, at most 94 deg
     - 88.423 pass
     - 88.869 pass
     - 89.48 pass
     - 91.445 pass
     - 90.613 pass
     - 89.088 pass
     - 89.117 pass
   * - flatness (trim)
     - at most 1.5 dB
     - 0.5366 pass
     - 0.53254 pass
     - 0.39979 pass
     - 0.58234 pass
     - 0.43472 pass
     - 0.52236 pass
     - 0.36417 pass
   * - thd (trim)
     - at most 1 %
     - 0.64524 pass
     - 0.68409 pass
     - 0.48185 pass
     - 0.90981 pass
     - 0.46696 pass
     - 0.72243 pass
     - 0.3562 pass
   * - supply (trim)
     - at most 100 uA
     - 79.321 n/a
     - 76.344 n/a
     - 104.54 n/a
     - 59.729 n/a
     - 107.62 n/a
     - 72.128 n/a
     - 135.97 n/a
   * - gain (trim)
     - at least -1.5, at most 1.5 dB
     - -1.0841 pass
     - -0.90311 pass
     - -0.25505 pass
     - -1.2414 pass
     - -0.4609 pass
     - -0.65418 pass
     - -0.11569 pass
   * - load_dc (trim)
     - at least -5, at most 5 uA
     - 3.6715 pass
     - 3.2622 pass
     - -2.1933 pass
     - 2.9537 pass
     - -0.15379 pass
     - 1.5102 pass
     - -2.9003 pass
   * - sink_headroom (op)
     - at least 50 mV
     - 270.55 pass
     - 272.8 pass
     - 84.584 pass
     - 270.55 pass
     - 163.25 pass
     - 192.95 pass
     - 86.416 pass
   * - output_headroom (op)
     - at least 0.3 V
     - 0.4048 pass
     - 0.40467 pass
     - 0.39369 pass
     - 0.4048 pass
     - 0.39928 pass
     - 0.40228 pass
     - 0.39325 pass
   * - mo_headroom (op)
     - at least 0 mV
     - 21.226 pass
     - 22.01 pass
     - 21.404 pass
     - 21.226 pass
     - 29.886 pass
     - 12.891 pass
     - 22.306 pass
   * - cascode_headroom (op)
     - at least 0 mV
     - 142.27 pass
     - 137.45 pass
     - 8.0956 pass
     - 142.27 pass
     - 7.3351 pass
     - 139.14 pass
     - 4.576 pass
   * - switch_on_resistance (switch)
     - at most 100 Ohm
     - 79.467 pass
     - 14.464 pass
     - 25.956 pass
     - 79.467 pass
     - 51.348 pass
     - 10.61 pass
     - 11.573 pass
   * - loop_stability (stability)
     - at least 45 deg
     - 94.022 pass
     - 92.98 pass
     - 93.481 pass
     - 92.239 pass
     - 94.155 pass
     - 92.752 pass
     - 94.688 pass
