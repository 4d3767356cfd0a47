Design review
=============

The plan of linquad was reviewed before any circuit was drawn, and the one change to it since then was reviewed before it was kept. Each finding below names its failing case, its severity, the fix, and the run that covers it. The result column gives what the schematic showed at the typical corner, with the other corners where the finding is about them. Every figure comes from ``signoff sim signoff/linquad.toml BENCH --corner CORNER`` on the schematic with estimated wire loads, with BENCH and CORNER as named.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - R1
     - The DAC window was off-centre and too narrow, so slow_hot needed more than code 15 and trimmed to 95 to 104 degrees.
     - critical
     - Cu sized at the trim point, N0 = 7 for a current span of 3.1, and a section of 3.4 Cu so both ranges trim to the same code.
     - trim at slow_hot and fast_cold
     - Both ranges trim to the same code at typ (6), slow (4), fast (7) and slow_hot (14), and fast_cold trims to 0 (low range) and 1 (high range). The lag after trim lies within 87.98 to 91.37 degrees at every corner. The window is used nearly from end to end, so fast_cold has no code to spare below it.
   * - R2
     - The current floor contradicted the mid-code budget, which put fast_cold at code 0 with 77 to 82 degrees or the supply at 106 uA.
     - high
     - The floor is stated at the code fast_cold trims to (at least 12 uA), with about 22 uA at typical.
     - trim at fast_cold (ibranch_ua beside thd_pct) and trim at typ (idd_ua)
     - 11.9 uA at fast_cold code 0, just under the 12 uA floor, with 0.88 % THD against the 1 % limit. 88.7 uA of supply at typ code 6.
   * - R3
     - M1's body effect and the sink's conductance were missing from the core equation and the model.
     - high
     - M1 has 12 fingers against 8 for M2 (gm1 of 336 uS against 289 uS), so gm1 = gm2 + gP. The model is not built yet and is listed.
     - op (gmb1_ratio) at each corner, then the model bench
     - gmb1/gm1 of 0.109 to 0.112 at typ and 0.104 to 0.118 over the corners. The model bench is pending.
   * - R4
     - The sink at P was in triode at the hot corners, and the low-range ripple reached 1.8 dB.
     - high
     - Four NMOS units of 12 um by 3 um (144 um2) in moderate inversion.
     - op (sink_headroom_mv) at fast and slow_hot, then trim at fast
     - V(P) - Vdsat of 170 mV at typ, 80 mV at fast and 158 mV at slow_hot. Ripple at fast 0.16 and 0.46 dB.
   * - R5
     - A lone PMOS range switch has no overdrive at the fast corners.
     - high
     - The range switch moved to the level of IIN as one NMOS, which is the change reviewed below.
     - switch at all five corners, then trim at fast and fast_cold
     - On-resistance of 19 Ohm at typ and 80 Ohm worst at slow over V(IIN) of 0.20 to 0.45 V.
   * - R6
     - The largest code step leaves little room in the 4-degree window.
     - medium
     - The trim takes the code nearest 90 degrees from the phase at f with the real source and load. The 3-degree step stays a stretch row.
     - steps at every corner, and trim's phase_lag_deg
     - Largest step 6.2 degrees at typ and 6.4 at fast, from code 0 to 1. The stretch row is unmet and printed.
   * - R7
     - The controller's neighbour comparison could wrap from code 15 to code 0.
     - medium
     - No comparison past code 15 or below code 0. The Python trim picks from codes 0 to 15 only.
     - trim (Python), then the logic bench with err all positive and all negative
     - The Python trim cannot wrap. The controller is not built yet and is listed.
   * - R8
     - The input resonance was understated, peaking the high range by 0.86 dB.
     - medium
     - C'/Cp of at least 6.5 and a budget of 0.9 dB for the peak.
     - trim at every corner, high range
     - High-range ripple of 0.46 dB at typ and 0.62 dB worst, at fast_cold.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - S1
     - The trim controller can act on a phase error measured at the previous code. A demodulator that holds or filters err drives the search from code 8 down to code 0, over 20 degrees off.
     - high
     - The controller must use only an error measured wholly at the new, settled code. It issues a measure request after each code change and a settling time, the demodulator restarts its average and answers with one err_valid pulse, and the logic bench returns err late with the old value held until then.
     - logic bench (not built yet)
     - Not built. The rule stands in the controller's pending entry.
   * - S2
     - The chain gain was about 0.45, some 7 dB low, and no row checked it.
     - high
     - MO is eleven times MR, and a PMOS standing source of 1.25 I feeds IOUT so the load carries only the rest. A project row holds the gain at f within 1.5 dB.
     - trim (gain_db) at every corner
     - -0.22 dB in the low range and +0.01 dB in the high range at typ, -1.04 dB worst, at fast_cold in the low range.

Review of the range switch change
---------------------------------

The section's bottom plates moved to an internal node, and the range switch moved from the Q side to the level of IIN. The change was reviewed against the specification alone, with worked cases and short simulations of the switch devices, before it was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - C1
     - In the high range the section's bottom-plate parasitic (0.35 to 0.5 pF, more with metal under the section) hangs on Q through the 66 pF section, and adds 1.1 to 1.6 degrees of lag that a model fitted to schematic runs would miss.
     - medium
     - An estimated 0.45 pF from the internal node to VSS stands in the bank's schematic until it is drawn. The layout keeps all metal out from under the section, and the model counts the plate in Cq (high range) and Cp (low range).
     - trim at every corner now, the extracted bank and the model bench later
     - Included in every run above. Extraction and model are pending.
   * - C2
     - When RANGE goes from 1 to 0, Cu's charge spreads over 86 pF, M1 cuts off, and the bias recharges C' in about 5 us.
     - low
     - The trim discards its measurements for at least 10 us after a RANGE edge. This rule is part of the controller's pending entry.
     - logic bench (not built yet)
     - Not built.
   * - C3
     - The switch's stated resistance held only up to V(IIN) = 0.40 V, while V(IIN) reaches 0.43 V at slow, code 15.
     - low
     - The switch is now 100 um in ten fingers, and the switch bench sweeps V(IIN) up to 0.45 V.
     - switch at all five corners
     - 80 Ohm worst at slow, 51 Ohm at slow_hot.

Checked and found sound in the change: the switch's series resistance is phase-neutral to first order (under 0.06 degree), the low-range flatness stays within 0.2 dB up to 155 Ohm, THD is unchanged, the idle section settles within 1 us after RANGE goes high, and the off devices leak under 0.4 nA at the fast corner.
