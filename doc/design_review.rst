Design review
=============

The plan of linquad was reviewed before any circuit was drawn, and each change to it since then was reviewed before it was kept. The first circuit was reviewed once it met every row on the schematic. Each finding below names its failing case, its severity, the fix, and the run that covers it. The result column gives what the circuit showed at the typical corner, with the other corners where the finding is about them. Unless a row says otherwise, every figure comes from ``signoff run signoff/linquad.toml`` with the core and the capacitor bank simulated from their C-only extraction and the other blocks as schematics with estimated wire loads. Where a row names ``signoff sim signoff/linquad.toml BENCH --corner CORNER``, that single run made the figure.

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
     - The trimmed codes are 6 / 6 at typ, 4 / 4 at slow, 7 / 8 at fast, 13 / 14 at slow_hot and 0 / 1 at fast_cold (low / high range). The lag after trim lies within 88.85 to 91.65 degrees at every corner. The window is used nearly from end to end, so fast_cold has no code to spare below it.
   * - R2
     - The current floor contradicted the mid-code budget, which put fast_cold at code 0 with 77 to 82 degrees or the supply at 106 uA.
     - high
     - The floor is stated at the code fast_cold trims to (at least 12 uA), with about 22 uA at typical.
     - trim at fast_cold (ibranch_ua beside thd_pct) and trim at typ (idd_ua)
     - 11.9 uA at fast_cold code 0, with 0.92 % THD against the 1 % limit (0.83 % in the high range at code 1). 94.3 uA of supply at typ code 6, with no DC drawn from the load (F1).
   * - R3
     - M1's body effect and the sink's conductance were missing from the core equation and the model.
     - high
     - M1 has 12 fingers against 8 for M2, so gm1 = gm2 + gP. The model takes gm1, gmb1, gds1 and the sink's conductance from block simulations of the extracted core and the bias at the same corner.
     - model at every corner
     - At code 8, gmb1/gm1 is 0.104 to 0.116 over the corners (0.110 at typ, gm1 of 371 uS), and gm1 - (gm2 + gP) lies within -1.7 to +12.4 uS, under 3 % of gm1. The model lags the extracted netlist by 0.53 to 0.98 degree at code 8.
   * - R4
     - The sink at P was in triode at the hot corners, and the low-range ripple reached 1.8 dB.
     - high
     - Four NMOS units of 12 um by 3 um (144 um2) in moderate inversion.
     - op (sink_headroom_mv) at fast and slow_hot, then trim at fast
     - V(P) - Vdsat of 175 mV at typ, 86 mV at fast and 163 mV at slow_hot. Ripple at fast 0.15 and 0.44 dB.
   * - R5
     - A lone PMOS range switch has no overdrive at the fast corners.
     - high
     - The range switch moved to the level of IIN as one NMOS, which is the change reviewed below.
     - switch at all five corners, then trim at fast and fast_cold
     - On-resistance of 19 Ohm at typ and 79 Ohm worst at slow over V(IIN) of 0.20 to 0.45 V, with the switch drawn in the bank and the rows judged on its extraction.
   * - R6
     - The largest code step leaves little room in the 4-degree window.
     - medium
     - The trim takes the code nearest 90 degrees from the phase at f with the real source and load. The 3-degree step stays a stretch row.
     - steps at every corner, and trim's phase_lag_deg
     - Largest step 6.1 degrees at typ and 6.3 at fast, from code 0 to 1. The stretch row is unmet and printed.
   * - R7
     - The controller's neighbour comparison could wrap from code 15 to code 0.
     - medium
     - No comparison past code 15 or below code 0, in the controller and in the Python trim (``linquad/calibrate.py``).
     - logic, with err all positive and all negative, and the planted fault trim_neighbour_wrap
     - All positive ends at code 15 and all negative at code 0, with no wrap. The planted fault, which drops the guard at code 15, is caught by the logic bench (4 failures). The Python trim's tests cover the same cases.
   * - R8
     - The input resonance was understated, peaking the high range by 0.86 dB.
     - medium
     - C'/Cp of at least 6.5 and a budget of 0.9 dB for the peak.
     - trim at every corner, high range
     - High-range ripple of 0.43 dB at typ and 0.59 dB worst, at fast_cold.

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
     - logic
     - The testbench's chain model answers 4 to 19 cycles late with the old err held, sends stray pulses with misleading err, and the controller reaches the code nearest 90 degrees in every case (0 failures in 141 cases).
   * - S2
     - The chain gain was about 0.45, some 7 dB low, and no row checked it.
     - high
     - MO is eleven times MR, and a PMOS standing source of 1.25 I feeds IOUT so the load carries only the rest. A project row holds the gain at f within 1.5 dB.
     - trim (gain_db) at every corner
     - -0.47 dB in the low range and -0.25 dB in the high range at typ, -1.08 dB worst, at slow in the low range.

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
     - trim at every corner, model at every corner
     - The bank is drawn with no metal under the section, and its extraction puts 409 fF from S to VSS. Every run above uses it. The model takes Cp and Cq of each range from an AC simulation of the extracted bank, so the plate is counted, and it agrees with the netlist within 0.98 degree at code 8.
   * - C2
     - When RANGE goes from 1 to 0, Cu's charge spreads over 86 pF, M1 cuts off, and the bias recharges C' in about 5 us.
     - low
     - The controller ignores err for 128 cycles (12.8 us) after a RANGE edge. A bench shows the settling on the transistors.
     - logic, range_edge at every corner
     - The logic bench answers with a wrong err inside the window, and the controller ignores it. V(IIN) and V(Q) settle within 0.5 mV in at most 5.36 us (slow_hot, code 0, from 1 to 0), held by the project row range_settle at 10 us.
   * - C3
     - The switch's stated resistance held only up to V(IIN) = 0.40 V, while V(IIN) reaches 0.43 V at slow, code 15.
     - low
     - The switch is now 100 um in ten fingers, and the switch bench sweeps V(IIN) up to 0.45 V.
     - switch at all five corners
     - 79 Ohm worst at slow, 51 Ohm at slow_hot.

Checked and found sound in the change: the switch's series resistance is phase-neutral to first order (under 0.06 degree), the low-range flatness stays within 0.2 dB up to 155 Ohm, THD is unchanged, the idle section settles within 1 us after RANGE goes high, and the off devices leak under 0.4 nA at the fast corner.

Review of the first circuit
---------------------------

The first circuit was read and simulated by a reviewer who had no part in it, with the specification, the plan and the project as input.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - F1
     - The load supplied part of the macro's bias. At the trimmed code 11.5 to 40.9 uA of DC flowed from the 2 kOhm load into IOUT (24.4 uA at typ), because the standing source carried 1.25 I against MO's 2.2 to 2.5 I, so the supply row passed partly on current from the load.
     - high
     - The output was rebuilt so that its standing source carries MO's current from VDD. This changed the architecture and was reviewed first (D1 to D5 below). A split sink at R lets MR run at a low density, so MO needs far less DC for the same gain, a cascode holds MR's drain at the level of MO's, and the standing source is 17 IDAC. The DAC unit was cut to a third and the NREF line is decoupled. The trim bench prints load_dc_ua, held by the project row load_dc within -5 to +5 uA.
     - trim (load_dc_ua, idd_ua) at every corner, mismatch (load_dc_ua at code 8, 40 samples at slow)
     - Load DC of +0.68 uA at typ and -2.14 to +3.67 uA over the corners. Supply 90.2 uA at typ, code 6. Over 40 mismatch samples at slow and code 8 the load DC has a mean of 4.26 uA, a sigma of 0.78 uA and a largest value of 5.94 uA.
   * - F2
     - The second pole was never measured.
     - medium
     - A bench fits the chain's transfer i(vload)/i(vsrc) from f/20 to 200 f with partial fractions (vector fitting) and prints the next pole above the main one, with the source's 2 pF taken out (second_pole_ratio) and left in (source_pole_ratio). A pole within 10 % of a left-half-plane zero counts as a doublet. The method is checked on transfers with known poles in tests/test_poles.py. The project row second_pole holds the first at 10 or more.
     - poles at every corner, both ranges
     - Second pole at 17.8 f worst (fast, high range) and 69 f or more in the low range. It is the output mirror's pole at R, because the core's own lies higher. With the source's 2 pF in, the high range has a pole at 6.4 to 8.1 f. The model carries the same pole through Cr at R, and its main pole lies within 5 % of the netlist's at every corner.
   * - F3
     - One trim holds only near the temperature it was made at.
     - high for the product, outside the rows
     - A bench trims at typ and 27 C, keeps the code and prints the lag from -40 C to 85 C with the window where it stays within 86 to 94 degrees. The stretch rows one_trim and one_trim_hot hold it at 86 to 94 degrees and gate nothing. The controller trims again on every start and every RANGE edge, and the datasheet states the window.
     - drift at typ, logic
     - Code 6 lags 76.7 / 77.0 degrees at -40 C and 100.0 / 102.7 degrees at 85 C (low / high range), so one trim holds from 8.8 to 42.3 C in both ranges. Both stretch rows miss and are printed. The logic bench restarts a trim during a trim and after one.
   * - F4
     - Stale text: the finger-width note gave the range switch as 60 um in six fingers, and the switch row's description stopped at 0.40 V.
     - low
     - Both texts mended. The loop-gain bench now instantiates the same chain subcircuit as the top netlist, with the gate of M2 as a port, instead of a hand copy of the blocks and wire loads.
     - reading, stability at every corner
     - Phase margin 93.3 degrees at typ and 91.0 worst, at fast_cold.

Review of the output change
---------------------------

The rebuilt output stage and bias of F1 were reviewed against the specification alone by a reviewer who had no part in them, with worked cases and short schematic simulations of the proposed netlists, before they were kept. The figures in the failing cases are the reviewer's. The DAC unit, the NREF decoupling and the cascode sizes were changed after the review to answer D1, D5 and a doublet found on the way, and the results are those of the landed circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - D1
     - The supply margin was smaller than one trim step at typ. Code 6 drew 93.9 uA and code 7 drew 101.0 uA, and 0.87 degree more lag in the high range would have moved the trim to code 7.
     - high
     - The DAC unit is a third of the old one, so the PMOS reference diode and every bias leg carry I/12 instead of I/4.
     - trim at typ (idd_ua), and the branch currents by code that it prints
     - 94.3 uA at code 6 since the cascoded DAC and the damper's standing current (G1, G2). The branch current rises from 21.8 to 23.4 uA at code 7, so code 7 would draw about 101 uA. The high range trims to code 6 at 90.54 degrees, 0.97 degree short of the point where code 7 would be taken, so a part whose lag sits that far above nominal at typ exceeds the row.
   * - D2
     - THD at fast_cold had almost no margin: 0.956 % at the trimmed code 1 in the high range, and 1.141 % at code 0, which lies inside the phase window (93.6 degrees).
     - medium
     - Not fixed. The core itself distorts 1.10 % at V(Q) at that code, so no output stage that copies V(Q) brings code 0 under 1 %. Trials with less split current lowered the output's share only to 1.02 to 1.05 % at code 0. The trimmed codes meet the row.
     - trim at fast_cold (thd_pct)
     - Superseded by G1. 0.92 % (low range, code 0) and 0.83 % (high range, code 1) at the trimmed codes. In the high range code 0 lags 94.70 degrees against 88.93 at code 1.
   * - D3
     - The gain spread under mismatch doubled, because MR's current is M3's less the split sink's. Sigma 0.141 dB at slow and code 8, worst sample -1.27 dB at the trimmed code.
     - low
     - Accepted. The gain row is the project's own and is met at every corner on the nominal circuit, with -1.08 dB worst at slow.
     - trim (gain_db) at every corner
     - -0.47 / -0.25 dB at typ, -1.08 dB worst.
   * - D4
     - The 5 uA load goal held at the trimmed codes but not over codes with mismatch: at slow and code 15, 13 of 40 samples exceeded 5 uA.
     - low
     - The row holds the trimmed code, as the goal is stated. The standing source is 17 fingers, which leaves -2.1 uA at fast and +3.7 uA at slow; a half finger would centre it but breaks the finger width of the mirror.
     - trim (load_dc_ua) at every corner, mismatch (load_dc_ua at code 8)
     - -2.14 to +3.67 uA at the trimmed codes. At slow and code 8 over 40 samples: mean 4.26 uA, sigma 0.78 uA, largest 5.94 uA.
   * - D5
     - Both output cascodes ran out of headroom at high codes (MC in triode at slow_hot code 14 and fast code 15), because the VCAS diode sat in strong inversion and VCAS rose to 0.64 V at code 15.
     - low
     - The output cascode is twice as wide (120 um) for a lower Vdsat, MR's cascode follows it (two fingers), and the VCAS diode is 0.5 um wide, which balances MO's headroom at code 0 against the cascode's at code 15. The op bench prints both, held by the project rows mo_headroom and cascode_headroom at 0 mV or more.
     - op at every corner, codes 0 and 15
     - MO at least 12.9 mV above Vdsat (fast_cold, code 0) and the cascode at least 4.6 mV (fast, code 15). MR's own cascode runs in triode at the fast corners, where R and X lie within 40 mV of each other, which still holds MR's drain at the level of X.
   * - D6
     - Found after the review: the one-finger NREF diode left NREF at about 25 kOhm, and the P sink and split sink coupled the signal at P and R into it. This made a pole-zero pair near 1.5 f in the high range, moved the lag at slow_hot by 0.5 degree, and the second-pole fit read it as a pole at 1.67 f.
     - medium
     - Eight NMOS gates of 10 um by 10 um decouple NREF to VSS.
     - poles at every corner
     - The lag at f lies within 0.15 degree of a run with NREF held by an ideal 1 uF capacitor, and the second pole is 17.8 f or more.

Checked and found sound in the change: the trimmed codes and the phase at every code within 0.2 degree of the old output, flatness at the trimmed codes at most 0.63 dB, the phase of V(R)/V(Q) at 2 MHz (-2.6 degrees at typ), the local loop that MR's cascode adds (at most -10 dB of loop gain from 1 kHz to 10 GHz), start-up after a 2 us and a 100 us supply ramp, and the headroom of the P sinks, the split sink, the NREF diode, M3 and the standing source (at least 51 mV). The phase sigma rose to 0.53 / 0.57 degree at slow because the reference legs are smaller, within 1.5 and the 1-degree stretch. Not checked by the review: the extracted layout, mismatch at corners other than slow and typ, IREF arriving after VDD, settling at a code step, supply rejection and noise.

Review of the trim controller and the model
-------------------------------------------

The trim controller, its measurement protocol, the Verilog-A model and the Python trim were reviewed against the specification alone by a reviewer who had no part in them. The reviewer ran the controller in Icarus against a demodulator model of its own and the model in ngspice with the fixture's source and load. The figures in the failing cases are the reviewer's, and the results are those of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - T1
     - A late answer to a cancelled request was taken as the answer to the next one. With a restart 5 cycles after the request at code 12 and an answer latency of 250 cycles, the typical curve trimmed to code 7 (94.5 degrees), and a restart during the fourth request at slow_hot ended 20 degrees off.
     - high
     - A request abandoned by a restart or a timeout marks its answer as owed. The controller holds its next request until the owed answer has arrived and been discarded, or for one more timeout. Discarding the next answer with the new request already out failed the lost-answer cases, because the retry's own answer was thrown away. The demodulator's latency must stay under about 220 us, which the datasheet states.
     - logic
     - 15 cases restart by start or by a RANGE edge while an answer is owed, at latencies of 60 to 900 cycles, and 4 send a late answer with a wrong err beyond the timeout. All pass, and every one of them fails on the previous controller.
   * - T2
     - A RANGE edge after a finished trim left done high with the code of the other range.
     - medium
     - Every RANGE edge restarts the trim once a trim has been started, after the blanking window.
     - logic
     - Four cases flip RANGE after done in both directions. done falls and the trim ends at the new range's code.
   * - T3
     - With no answer the controller waited forever.
     - medium
     - ANSWER_TIMEOUT_CYCLES (1000 cycles, 100 us) gives a request up and asks again with busy held, so a lost answer is recovered and a dead demodulator shows as busy staying high.
     - logic
     - Four lost answers are recovered. With no answer for 10,000 cycles the controller retries at least 4 times and completes once answers return.
   * - T4
     - The model's switched C' dumped the section's charge on a RANGE edge (23 pC onto 20 pF from 0 to 1, a spike of -524 uA), so it showed the wrong edge as the worst one and could not check the recovery or the blanking.
     - medium
     - The model writes the capacitor currents as C dV/dt, which moves no charge when RANGE switches, and RANGE transients are shown on the transistors by a new bench.
     - range_edge at every corner
     - V(IIN) and V(Q) settle within 0.5 mV in at most 5.36 us, against the 12.8 us that the controller waits. The edge from 1 to 0 is the slow one.
   * - T5
     - The model was compared only at code 8, where its parameters come from. A single exponent for gm could leave 1 to 2 degrees of error at codes 0 and 15, where fast_cold and slow_hot trim.
     - medium
     - gm scales by separate exponents below and above code 8, the source at Q by its own, and Cp, Cq and Cr by exponents of their own, each taken from the block simulations at codes 0, 8 and 15. The model bench compares the model with the netlist at every code, held by the project row model_codes at 2 degrees.
     - model at every corner
     - The model lags the netlist by 0.11 to 1.22 degrees over every code, corner and range. With one exponent for every conductance the error had reached 2.35 degrees at slow, code 0, high range.
   * - T6
     - The trim crossing lies at about code 0.2 at fast_cold and 14.6 at slow_hot, which looked like 1 to 2 degrees of margin before the DAC runs out.
     - medium
     - No change. The trim fails only when the end code's own lag leaves 86 to 94 degrees. Code 0 lags 91.17 / 93.44 degrees at fast_cold and code 15 lags 88.06 / 88.81 degrees at slow_hot, so a part must lie 5.2 degrees beyond those curves, about nine times the phase sigma, before a code is missing.
     - trim at fast_cold and slow_hot, crossings
     - The seven crossings of ``doc/crossings.rst`` trimmed within the window with no miss.
   * - T7
     - The model ignored IREF, so a bench with another reference current would part the model from the transistors.
     - low
     - The model's gm scale follows the current into IREF relative to its operating point.
     - model at every corner
     - At the fixture's 10 uA the scale is 1, so the row figures are unchanged.
   * - T8
     - start, err and err_valid are not synchronised, nor is the release of rst_n.
     - low
     - Stated at the ports and in the datasheet: they come from the clk domain and the chip's reset synchroniser. RANGE, a pin, passes two flip-flops.
     - reading
     - Stated.

Checked and found sound in the change: the direction of the successive approximation and its bit handling, the result equal to the code nearest 90 degrees on five curves in at most six measurements, ties to the lower code, no wrap at code 15, a saturated err, the reset values, the signs of the model's equations against the circuit's nodal equations, its code decoding, and the Python trim against the controller.

Review of the built macro
-------------------------

The built macro, with every row met on the extracted core and bank, was read and simulated by a reviewer who had no part in it, a second reader checked the sign-off setup, and a third tried the macro as an integrator would. The failing cases are theirs, rerun on the landed netlists. The results below come from ``signoff run signoff/linquad.toml`` on the circuit after the change reviewed in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - G1
     - THD had no margin at ff, -40 °C, 1.08 V. Both ranges trimmed to code 1, the high range distorted 0.987 % nominal, and 5 of 8 fixed-seed mismatch samples exceeded 1 %.
     - high
     - The cascoded DAC gives back the 3.1 % of current that the low supply took. The high range distorted more because the source's 2 pF is a tenth of C' there and a fortieth in the low range (``doc/notes/high-range-thd.md``). A damper of four MIM units and 47 kOhm of rppd from Q to VSS, switched in by RNG, cuts that harmonic, and MO went from 24 to 26 fingers, with the standing source from 17 to 18 IDAC, to give back its gain. A project row holds THD at the trimmed code at the crossing, every one of 40 samples within 1 %, on the short thd bench.
     - thd at fast_cold, 1.08 V, 40 samples (row thd_cold_low_supply)
     - 0.79 to 0.93 % over the 40 samples (0.79 to 0.93 % low range at codes 0 and 1, 0.81 to 0.88 % high range at code 1). The aim of 0.8 % nominal is not reached: 0.92 / 0.83 % at fast_cold. The low range at code 0 (11.8 uA) now sets the worst figure, and the damper does not act there.
   * - G2
     - The lag moved by 1.5 to 2.3 degrees between 1.08 and 1.32 V at a held code.
     - medium
     - One NMOS cascode carries the DAC's sum current, biased from IREF alone, so the cells sit near V(IREF) like their diode (``doc/notes/dac-drain-voltage.md``). Every PMOS mirror unit is one 15 um finger of 3 um, which cuts the Q source's output conductance by a fifth (``doc/notes/pmos-mirror-length.md``). The diode has 72 unit fingers, which keeps the trimmed codes where they were. The supply bench trims at the corner's own supply, holds the code and moves VDD to both ends. Project row supply_shift, at most 1 degree at every corner.
     - supply at every corner
     - At most 0.87 degree (slow, high range), 0.52 / 0.55 degree at typ. The remainder comes from the Q source, which has no room for a cascode, and from the drains of M1 at VDD (0.22 to 0.37 degree), which the drawn core keeps. The planted fault dac_cascode_gate, the cascode's gate tied to VDD, is caught by this row at every corner (1.16 to 2.07 degrees).
   * - G3
     - One trim holds only from 8.8 to 42.3 °C.
     - high for the product
     - Not in this change, which keeps IREF mode as it is. The reference mode whose gm tracks C' is the next step of the plan.
     - drift at typ (stretch rows one_trim and one_trim_hot)
     - One trim at 27 °C now holds 90 ± 4 degrees from 11.9 to 43.8 °C in both ranges. The stretch rows miss and are printed.
   * - G4
     - The supply row counts the VDD pin alone, while the 10 uA sunk into IREF flows through the macro too.
     - medium
     - The trim bench senses the IREF pin and prints idd_total_ua beside idd_ua. The datasheet gives both and says which one the specification's row reads. The goal of 100 uA for the total is a stretch row, supply_total.
     - trim at typ
     - 94.3 uA at the VDD pin (row met) and 104.3 uA with IREF (stretch row missed). The cascoded cells no longer carry the 6 to 8 % excess of their higher drain voltage, so the diode went to 72 fingers to keep the trimmed codes, the branch current at typ rose from 21.3 to 21.8 uA, and the standing source of G1 adds one IDAC.
   * - G5
     - The largest code step is 6.3 degrees, from the DAC's linear weighting over a span of 3.1.
     - medium
     - Not in this change. A narrower span belongs to the reference mode.
     - steps at every corner (stretch row code_step)
     - 5.75 to 6.15 degrees. The stretch row misses and is printed.
   * - G6
     - Texts and plots disagreed with the runs, make targets gave no progress, the switch deck carried its own corner.
     - low
     - C', the branch current per code and the measurements per trim are given once, in the datasheet's Design parameters, with their runs. The README points to the datasheet. Every plot names its run, the code axis has integer ticks, temperature is in °C, the histograms stand side by side, and the layout pictures label their pins. ``make trim`` follows the bench's log, ``make plots`` runs the benches it draws from, ``make help`` lists the targets, and ``benches/switch.spice`` takes its corner from the sign-off header.
     - reading, ``make trim``, ``make plots``
     - ``make trim`` shows the bench's progress as it runs. ``make plots`` ran the trim, drift and mismatch benches into ``build/plots`` and redrew the curves. The switch bench prints the same 19.4 and 79.5 Ohm as before.
   * - G7
     - Own measurement code had no tests: the model's parameter reading and code scaling, the CODE-pin check and the supply sign of the trim bench, the flow script's worst slack, and antenna nets were not violations.
     - low
     - Known-answer tests in ``tests/test_model.py``, ``tests/test_trim.py`` and ``tests/test_harden.py``, each with unequal values in both orders where a worst is picked and a garbled or missing input that must fail. The flow script counts antenna nets from the router's antenna report as violations. The model's code scaling now refuses a parameter that is not finite and positive.
     - unit tests
     - 266 tests pass (``make unit`` in ``.ci/run``).
   * - G8
     - CI installed little of what it uses, and apt's ngspice is older than 45.
     - low
     - ``.ci/tools`` checks each tool and its version first (ngspice 45, OpenVAF, Icarus, Yosys with read_slang, OpenROAD, Magic, Netgen, KLayout's module, Python with pip, make and signoff), installs what apt and pip give at the right version, and stops with the tool, the version found and the version needed otherwise. It never takes ngspice from apt.
     - ``.ci/run`` on a clean clone with an empty HOME
     - ``.ci/run`` on a clean clone with an empty HOME ran every tool check, 266 unit tests and both sign-off runs, SIGNOFF PASS, in 12 minutes.

Review of the supply and THD change
-----------------------------------

The cascoded DAC, the longer PMOS mirrors, the 72-finger diode, the damper and the 25-finger MO and MC (62 kOhm damper) were reviewed against the specification alone by a reviewer who had no part in them, with worked cases and short schematic simulations of the proposed netlists (core and bank as schematics), before they were kept. The figures in the failing cases are the reviewer's. The results are those of ``signoff run signoff/linquad.toml`` on the kept circuit, with the core and bank extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - H1
     - On the schematic core, fast_cold's high range trims to code 0 (92.09 against 86.49 degrees) and distorts 0.991 %, 1.001 % with rppd at res_typ, 1.010 % with rppd at wcs and the capacitors at bcs, and 1.003 % at 1.08 V if code 0 wins there.
     - high
     - Taken. The crossings on the extracted core showed the same lack of margin at ss, -40 °C, 1.08 V with bcs passives, where C' is smallest and the high range trims to code 1 above 90 degrees: 1.015 % with 62 kOhm. The resistor went to 47 kOhm, and MO and MC to 26 fingers with a standing source of 18 IDAC to give back the gain and keep the load DC centred. With 47 kOhm the damper's pole and zero lie up to 10.3 % apart (0.243 and 0.268 f at fast), so the poles bench now takes the pole nearest f as the main one, with a unit test of such a pair below it. On the extracted core, fast_cold's high range trims to code 1 (94.70 against 88.93 degrees), so code 0 would need a part about 3 degrees off.
     - thd at the crossing with 40 samples, trim at fast_cold, crossings
     - Worst of 40 samples 0.93 % (low range), high range 0.81 to 0.88 %. fast_cold 0.92 / 0.83 %. ss_bcs_cold 0.81 / 0.92 % and ff_wcs_cold in ``doc/crossings.rst``.
   * - H2
     - The damper's inner node floats while it is off and follows Q at power-up, so a RANGE edge from 0 to 1 dumps 7.7 pF at about 0.8 V onto Q. At slow_hot, code 13, the output settles to 10 nA in 4.66 us instead of 0.49 us. The operating point leaves the node at 0 V, so a bench that starts from one would not see it.
     - low
     - No change. The charge is that of any switched RC, and a path that held the node at VSS in the low range would put the 7.7 pF on Q there. The range_edge bench starts every run with the supply ramp, so the node follows Q as on the chip before RANGE flips at 10 us.
     - range_edge at every corner
     - At most 5.28 us (slow_hot), against the project row of 10 us and the 12.8 us that the controller ignores the demodulator.
   * - H3
     - The IDAC line carries 2.3 times its old gate capacitance, about 9 pF, so the output settles more slowly after a CODE step (2.12 to 3.56 us at fast_cold for 15 to 0), at power-up and after a late IREF (4.47 to 6.91 us).
     - low
     - No change. The controller waits SETTLE_CYCLES = 200 (20 us) after each code change before it asks for a measurement.
     - logic (SETTLE_CYCLES), reading
     - The longest settling the reviewer found, 6.91 us after a late IREF, is a third of the wait.
   * - H4
     - Four comments no longer held: MO's current in IDAC, the headroom that the VCAS diode balances, the cut in the Q source's output conductance, and how close SUM sits to V(IREF).
     - low
     - The VCAS diode went from 0.5 to 0.54 um so that MO at code 0 and its cascode at code 15 keep at least 9 mV each, and the four comments give the simulated values.
     - op at every corner
     - MO at least 8.99 mV (fast_cold, code 0), the cascode at least 11.2 mV (slow_hot, code 15).

Checked and found sound by the reviewer: the DAC cascode's headroom (102 mV at slow and 141 mV at slow_hot, at 1.08 V and code 15) and its bias leg (at least 211 mV), the DAC's gain error within 1 % at codes 0 and 15, IDAC within 0.22 to 0.30 % over the supply, no current and no latched state with IREF missing or late, the Q source's headroom (55 mV at slow and code 15), the supply at typ (92.49 uA, code 7 would draw about 99.4 uA), the trimmed codes, flatness, the core loop's phase margin with the damper, and the phase sigma at slow (0.40 / 0.42 degree on the schematic). Not checked by the review: the extracted cells, mismatch of THD or of the code steps, noise and supply rejection at f, glitches at a carry of CODE, slow supply ramps, the damper over temperature, area, layout and the model.

Review of the supply-rejecting DAC and the damper
-------------------------------------------------

The DAC cascode, the 15/3 um PMOS mirror unit and the high-range damper were read and simulated by a reviewer who had no part in them, with single benches at single corners on the landed netlists (core and bank from their C-only extraction), and CI was run on a clean clone with an empty HOME. The failing cases are the reviewer's. The fixes below change sizes in the bias block, the trim bench's settling, the crossings and CI, and leave the architecture as it was, so no further review was held before they were kept. The results come from ``signoff run signoff/linquad.toml`` on the circuit of this change (``make signoff``, SIGNOFF PASS for both configurations) and from one run of ``make crossings`` on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - K1
     - By operating point at typ the VDD pin draws 94.31 uA at code 6 and 101.41 uA at code 7 in both ranges, about 7.1 uA a code. A part calibrated a few degrees warm holds code 7 and draws 101.4 uA back at 27 °C, inside the one-trim window. Over 40 samples at typ the code-7 boundary lies 1.00 ± 0.38 degrees away.
     - high
     - The trim bench reads the VDD pin by operating point at the trimmed code plus one (code 15 at the top), and the project row ``supply_next`` holds it within 100 uA at typ in both ranges, with the stretch row ``supply_next_aim`` at 95 uA. The NMOS reference leg and the cascode-gate leg run at IDAC / 2, each side a series pair of the old unit devices, with the NREF diode's fingers at 6.1 um so the P sink keeps its share within 0.2 % at typ. The output's quiescent share was tried and gave nothing without breaking the gain or THD rows (``doc/notes/supply-next-code.md``).
     - trim at typ (rows supply_next and supply_next_aim)
     - 92.50 uA at code 6 and 99.45 uA at code 7, in both ranges. The row holds by 0.55 uA. The aim of 95 uA is missed by 4.45 uA and printed as a stretch row. Gain, load DC, THD, MO headroom and the second pole stay met at every corner (worst gain -0.77 dB at slow, load DC -3.23 uA at fast, MO 9.07 mV at fast_cold).
   * - K2
     - At ss, -40 °C and 1.08 V with cap_cmim at bcs and rppd at wcs, the high range trims to code 1 and distorts 0.989 % nominal, 0.913 to 0.972 % over four samples. No corner pairs a small C' with a large R.
     - medium
     - ``make crossings`` runs four split-passive crossings (ss and ff at -40 °C and 1.08 V with cap_cmim bcs and rppd wcs, and at 85 °C with the opposite pairing), and the thd bench with 40 samples at each. Rerunning the failing case showed that most of its THD was the bias lines' power-up tail: at 2 MHz the transient settled for only 2.5 us. It now settles for the 20 us that the controller waits after a code change, and the settled figure at that crossing is 0.883 % against 0.988 % (``doc/notes/high-range-settling.md``). Once settled, rppd at wcs against bcs moves the high range by about 0.02 percentage point, so the margin no longer rests on the resistor. A damper of three units and 41 kOhm was tried and read worse at the split and bcs crossings (0.850 and 0.828 % against 0.862 and 0.840 % for the kept one), so the damper stays at four units and 47 kOhm.
     - crossings (thd with 40 samples at the four split crossings), thd at the fast, cold, low-supply crossing
     - At ss_split_cold the high range trims to code 1 and reads 0.862 % nominal and 0.780 to 0.896 % over 40 samples (ss_bcs_cold 0.840 % nominal). At ff_split_cold the worst of 80 figures is 0.933 %, in the low range at code 0 where the damper is off, and the high range reads 0.809 to 0.892 %. The hot split crossings read at most 0.31 %. Every sample holds 1 %. The aim of 0.8 % is not reached at the cold crossings, and the gain at ss_split_cold is -1.05 dB (``doc/crossings.rst``).
   * - K3
     - The damper's 5,250 um2 counts its bare plates. At the bank's drawn density four units take about 8,300 um2.
     - low
     - The datasheet gives the damper at the bank's drawn density, 2,068 um2 a unit or 8,274 um2 for four, about 8,500 um2 with its resistor and switch, and the macro's total with it.
     - reading
     - About 0.114 mm2 for the analog part and 0.126 mm2 with the controller placed (datasheet, Area).
   * - K4
     - With PATH holding only the system directories, ``make deps`` runs the distribution's python3, whose pip refuses to install, and ``.ci/run`` stops at once.
     - medium
     - The Makefile makes a virtual environment in ``build/venv`` with the python3 that ``.ci/tools`` found, installs numpy, pytest and KLayout's module into it, and puts its ``bin/`` first in PATH for every recipe, so the command benches that ``signoff`` starts run in it too. ``.ci/tools`` checks that python3 can make a virtual environment with pip and installs the distribution's venv package where it cannot (``doc/notes/ci-system-python.md``).
     - ``.ci/run`` on a clean clone with an empty HOME and the system PATH
     - ``.ci/run`` on a clean clone of the previous commit, with an empty HOME and PATH holding only the system directories, made the environment with /usr/bin/python3 3.13, ran the tool checks, 282 unit tests and both sign-off runs, SIGNOFF PASS for each, in 15 minutes.

A further finding came out of K2: the short settling before the measured cycles had also decided two earlier choices in the bias (``doc/notes/high-range-settling.md``). The damper is still a schematic block, and its area an estimate. The aims of 95 uA at the next code and 0.8 % THD at the cold crossings stay open as stretch figures.

Review of the tracking mode
---------------------------

The tracking mode (the internal reference, its start-up, the DAC's tracking diode, pedestal and gate-line switches, the TRACK driver and pin, and the controller's restart on a TRACK edge) was reviewed against the specification and the plan alone by a reviewer who had no part in it, with worked cases and short simulations of the proposed netlists (core and bank from their C-only extraction), before it was kept. The failing cases are the reviewer's, on the proposed netlists with a pedestal of 9 units and the first reference. The results come from ``signoff run signoff/linquad.toml`` on the kept circuit (``signoff run signoff/linquad.toml`` with every row of the specification met and its only misses the two rows of the tracking mode that stand in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 17 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Result
   * - T1
     - At slow the whole macro's operating point in the tracking mode fails to converge (gmin and source stepping fail), and ngspice goes on from a transient's start with VDD at 0 V. The deck benches took that point: the low-range phase sigma read 0.003 degree over four samples, and the one-trim and start-up rows read the dead circuit. The cause is the start-up's weak pull-up (42 nA) against a sink on V(A), which gmin stepping cannot hold.
     - critical
     - The start-up now copies the branch current onto a detector node, whose inverter drives a kick device on the PMOS gates, and the detector's sink turns off with the kick, so nothing fights in the running state. Every Python bench now fails a run whose op, ac or dc analysis saw source stepping fail, and the tracking decks check V(VDD) after every operating point. The tracking decks are apart from IREF mode's, so a failure in one mode can't void the other's rows.
     - trim_track, hold_track, steps_track, mismatch_track and ref_startup at every corner they name
     - The macro's operating point converges at every code in both ranges at the five corners in the tracking mode, and no run of the sign-off failed. slow trims to codes 13 / 14 at 89.97 / 89.46 degrees, and the VDD pin at the end of every start-up transient equals the operating point's to within 0.2 nA.
   * - T2
     - The reference's own mismatch set the tracking mode's phase sigma: 3.0 / 3.3 degrees over 12 samples at typ against the 1.5 degree limit, with MA at 0.5 x 2 um.
     - high
     - MA is 3 x 24 um and MB four of those, at the current per square of M2, and the PMOS mirror is 6 x 18 um. The branches run at 0.31 uA and the output leg at twice that. The reference's Iout sigma at typ fell from 6.3 % to 1.4 % over 40 samples (its own bench, ``benches/ref.spice``).
     - mismatch_track at slow, 40 samples
     - Phase sigma at slow 0.72 / 0.81 degree over 40 samples, against 1.5.
   * - T3
     - The 4-bit code can't cover the corners. With a pedestal of 9 units (span 1.94) slow needs more than code 15 and fast_cold less than code 0. R C' spreads by a ratio of about 1.5 to 1.6 over the corners, and gm rises only as I^0.65, so the DAC needs a current span of about 2.1 to 2.3, while a linear 4-bit DAC whose first step stays under 3 degrees tops out near 2.05.
     - high
     - The pedestal is 4 units (span 26 / 11 = 2.36) and the tracking diode 6 units, which centres the window on the corners. The code step then exceeds 3 degrees at the bottom of the DAC, so the binding code-step row of the tracking mode is pending. A DAC whose steps grow with the code, or a resistor that tracks C' (switched capacitor), would meet both.
     - trim_track and steps_track at every corner
     - The trimmed codes run from 0 / 1 at fast_cold to 13 / 14 at slow and slow_hot, with the lag at 88.80 to 91.51 degrees after trim. The largest step is 3.15 to 3.86 degrees, so code_step_track stands in ``signoff/pending`` with its attempts.
   * - T4
     - The VDD pin at typ at the next code reads 100.10 uA against 100, with the reference at about 2.1 uA.
     - high
     - The reference's branches run at 0.31 uA, so it draws 1.24 uA at typ. The pedestal of 4 units makes each code a larger share of the current, about 5 uA at typ.
     - trim_track at typ (supply_next_track)
     - 96.34 uA at the trimmed code and 101.50 uA at the next one at typ (high range, code 7), so supply_next_track stands in ``signoff/pending`` with its attempts. With the resistor 3 % shorter typ trims to codes 5 and 6 and reads 100.33 uA (``signoff sim signoff/linquad.toml trim_track --corner typ``).
   * - T5
     - After a TRACK rising edge V(Q) settles within 0.5 mV in up to 19.2 us, against the controller's first request about 20.2 us after the edge.
     - medium
     - The controller ignores answers for 40 us after a TRACK edge (TRACK_BLANK_CYCLES = 400), and a TRACK-edge bench holds the settling within 30 us at every corner.
     - track_edge at every corner, logic
     - At most 17.8 us (slow_hot) against the row's 30 us. The logic bench runs 199 cases with no failure.
   * - T6
     - The kick device leaked 6.0 nA into B at ff, 85 C (0.54 % of the branch). Two figures and a comment were stale, and the plan's pedestal (24 units, span 1.6) did not match the netlist.
     - low
     - The kick device is a stacked pair, which leaks 2.2 nA at ff, 85 C. The comments give the present sizes. The span follows T3, and the architecture's budget is not changed here.
     - reading, ref_startup
     - After a 1 us ramp the reference settles within 7.1 to 13.9 us (ref_startup). The kick leaks 2.2 nA into B at ff, 85 C, 0.44 % of the branch (``benches/ref.spice``).

Found while fixing T1, and not reviewed: the start-up kicks once after power-up or a TRK edge. If the reference lost its current while TRK stayed high, for example in a brown-out that does not reset the supply, it would restart only at the next TRK edge or power-up. MB has 32 mV beyond its saturation voltage at fast, against at least 59 mV with the first reference.

Checked and found sound by the reviewer: one trim held at typ (88.49 to 90.60 degrees over -40 to 85 C and 1.08 to 1.32 V), start-up from 1 us and 1 ms ramps at the five corners, the reference's headroom at slow_hot, the TRACK falling edge (2.4 to 3.2 us), IREF mode's phase sigma, and the controller's TRACK synchronizer, merged blanking window and restart (read, not run). Not checked by the review: the tracking mode's THD, flatness, gain and load DC, the model, the logic bench and the flow, the reference loop's stability beyond transients, IREF left open in the tracking mode, the reference's noise, 40 samples at slow, and TRACK edges during a supply ramp.
