# linquad

linquad is a programmable quadrature phase shifter macro for the synchronous demodulator of an inductive proximity sensor on IHP SG13G2. The excitation current enters IIN, and IOUT delivers a copy of it that lags by 90 degrees at 500 kHz (RANGE = 0) or 2 MHz (RANGE = 1). A 4-bit CODE trims the pole of the all-pass onto the excitation frequency at each corner, so the lag stays within 90 ± 4 degrees after trim from 1.08 to 1.32 V and -40 to 85 °C.

The core is a three-transistor NMOS current-mode MOS-C all-pass with the transfer (1 - sC'/gm)/(1 + sC'/gm). M1 (gate Q, source P) and M2 (gate P, drain Q) form a flipped voltage follower with the capacitor bank C' between Q and P, and M3 copies V(Q) into the output mirror without touching any bias line, so gm3/gm stays fixed while CODE moves the pole. Every block is a hand-written SPICE subcircuit of sg13_lv devices and cap_cmim.

```
 IIN ──► P ┌──────────── core ───────────┐ Q ──► M3 ──► R ┌── output ──┐
           │ M1 follower, gate Q, src P  │      (gate Q)  │ MR diode    │
           │ M2 gate P, drain Q          │                │ MO, cascode ├──► IOUT
           │ C' = capbank between Q and P│                │ PMOS source │
           └─────────────────────────────┘                └─────────────┘
 IREF ──► dac (7 + CODE units) ──► bias ──► sink at P, source at Q, cascode gate
 RANGE, CODE[3:0] ──► drivers ──► range switch, DAC cell switches
```

The datasheet for a platform team that drops the macro in is `doc/datasheet.md`.

## Results

The core and the capacitor bank are drawn (`layout/linquad_core.py`), and every row is judged with both simulated from their C-only extraction. The bias, DAC, output and drivers are still schematics, with estimated wire loads between the blocks. Each figure below comes from `signoff run signoff/linquad.toml`, from the bench named in the first column. Phase is the lag of the load current behind the source current. Where two figures are given, they are the low range and the high range.

| Figure (bench) | Limit | typ | slow | fast | slow_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Trimmed code (trim) | 0 to 15 | 6 / 6 | 4 / 5 | 7 / 7 | 14 / 14 | 0 / 1 |
| Phase lag at f, trimmed code, deg (trim, AC) | 86 to 94 | 89.43 / 90.81 | 90.98 / 88.42 | 88.94 / 91.02 | 89.74 / 90.65 | 91.17 / 87.66 |
| Phase lag at f, whole-chain transient, deg (trim) | 86 to 94 | 89.44 / 90.82 | 90.99 / 88.44 | 88.95 / 91.03 | 89.75 / 90.66 | 91.19 / 87.69 |
| Ripple f/5 to 3f, dB (trim) | ≤ 1.5 | 0.19 / 0.43 | 0.26 / 0.54 | 0.15 / 0.44 | 0.16 / 0.42 | 0.38 / 0.59 |
| THD at f, 1 µA peak, % (trim) | ≤ 1 | 0.48 / 0.57 | 0.61 / 0.65 | 0.42 / 0.51 | 0.28 / 0.34 | 0.91 / 0.94 |
| Gain at f, dB (trim) | ±1.5 (project) | -0.47 / -0.25 | -1.08 / -0.81 | -0.17 / 0.06 | -0.43 / -0.20 | -0.80 / -0.54 |
| Supply current, µA (trim) | ≤ 100 at typ | 90.2 / 90.2 | 72.8 / 79.3 | 100.6 / 100.6 | 140.6 / 140.6 | 50.7 / 57.8 |
| DC into the load, µA, + out of IOUT (trim) | ±5 (project) | 0.68 / 0.68 | 3.44 / 3.67 | -2.13 / -2.14 | -0.33 / -0.33 | 1.14 / 1.28 |
| Core branch current, µA (trim) | | 21.3 | 17.0 / 18.5 | 23.8 | 32.9 | 12.0 / 13.7 |
| Second pole over f, source's 2 pF out (poles) | ≥ 10 (project) | 75.9 / 19.1 | 78.3 / 20.1 | 70.2 / 17.8 | 76.8 / 19.3 | 68.8 / 18.8 |
| Pole over f with the source's 2 pF in (poles) | | 31.1 / 7.3 | 33.2 / 8.1 | 29.1 / 6.4 | 35.1 / 8.1 | 26.8 / 6.6 |
| Phase margin of the core loop, deg (stability) | ≥ 45 | 93.3 | 94.0 | 92.9 | 96.0 | 91.0 |
| Largest code step, deg (steps) | ≤ 3 (stretch) | 6.13 | 5.85 | 6.29 | 5.87 | 5.78 |
| Range switch on-resistance, Ω (switch) | ≤ 100 (project) | 19.4 | 79.5 | 11.6 | 51.3 | 10.6 |
| V(IIN) - Vdsat of the sink, mV (op) | ≥ 50 (project) | 175 | 271 | 86 | 163 | 193 |
| MO and its cascode above Vdsat, codes 0 and 15, mV (op) | ≥ 0 (project) | 22 / 69 | 21 / 142 | 22 / 4.6 | 30 / 7.3 | 12.9 / 139 |
| IOUT, lower of codes 0 and 15, V (op) | ≥ 0.3 (project) | 0.401 | 0.405 | 0.393 | 0.399 | 0.402 |
| Settling after a RANGE edge, codes 0 and 15, µs (range_edge) | ≤ 10 (project) | 4.08 | 4.61 | 3.58 | 5.36 | 2.99 |
| Model lag minus netlist lag at code 8, deg (model) | ≤ 2 | 0.77 / 0.74 | 0.69 / 0.98 | 0.82 / 0.53 | 0.86 / 0.61 | 0.69 / 0.81 |
| Largest model error over all codes, deg (model) | ≤ 2 (project) | 1.11 / 0.90 | 1.15 / 1.19 | 1.08 / 0.66 | 1.22 / 0.77 | 0.96 / 0.98 |

The phase sigma before trim at mid code, from 40 fixed-seed mismatch samples at the slow corner (mismatch bench), is 0.53 degree in the low range and 0.57 degree in the high range, against the specification's 1.5 degrees and its 1-degree stretch. Over the same samples the DC into the load at code 8 has a mean of 4.26 µA, a sigma of 0.78 µA and a largest value of 5.94 µA; the load row holds the nominal circuit at the trimmed code. The supply limit applies at the typical corner only, where code 7 (one step above the trim) would draw about 97 µA. The largest code step misses its stretch row at every corner, because near the trim point one code moves gm by about 7 %.

A code trimmed at typ and 27 °C holds only near that temperature (drift bench): code 6 lags 76.7 / 77.0 degrees at -40 °C and 100.0 / 102.7 degrees at 85 °C, so one trim holds 90 ± 4 degrees from 8.8 to 42.3 °C in both ranges. The stretch rows one_trim and one_trim_hot print this and gate nothing, and the controller trims again at every start and every RANGE edge.

The trim controller `rtl/linquad_trim.sv` passes its self-checking Icarus testbench and reset test with no failure (logic bench). Through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate (flow bench), it has 351 cells (5,104 µm²), a worst setup slack of 77.7 ns, a worst hold slack of 0.135 ns and no routing or antenna violation. The Verilog-A model `model/linquad.va` takes its parameters from block simulations at each corner, and `make calibration` runs the whole power-up calibration on it with the controller in Icarus (`doc/calibration.rst`).

The drawn cells pass the kit's DRC deck with no error and match their schematics in LVS (`signoff run signoff/linquad_core.toml`, SIGNOFF PASS). Their areas are 1,036.8 µm² for `linquad_core` (83.4 µm by 12.4 µm) and 91,012 µm² for `linquad_capbank` (455.7 µm by 199.7 µm), of which 44 MIM units of 35.9 µm by 35.9 µm make 56,700 µm². The project's own script measures two of the kit's rules on them: every N+ area outside a well lies within 15.1 µm of a substrate tie (LU.b, limit 20 µm), and the worst wide-metal spacing is 0.20 µm above its limit, with no violation of either. The core and bank alone, biased from the bench at the step nearest 90 degrees, lag 89.09 to 91.21 degrees at typ, slow and fast (core bench). The runs at the crossings of the specification's ranges are in `doc/crossings.rst`.

![linquad_core](doc/linquad_core.png)

![linquad_capbank](doc/linquad_capbank.png)

## Signal interface

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | ground | 0 V | ground and substrate |
| IIN | analog in | 0.23 to 0.43 V | excitation current, from 1 MΩ in parallel with 2 pF |
| IOUT | analog out | held near 0.4 V by the load | quadrature current into 2 kΩ and 1 pF at 0.4 V |
| IREF | analog in | one NMOS VGS | 10 µA reference, sunk into the pin |
| RANGE | digital in | CMOS | 0 selects 500 kHz, 1 selects 2 MHz |
| CODE0 to CODE3 | digital in | CMOS | gm trim, sets the branch current I = 12 IDAC |

## Key parameters

The device sizes, C', the branch current per code, the output stage and the range switch are given, with the runs that measured them, under Design parameters in the datasheet (`doc/datasheet.md`).

## Getting started

You need ngspice 45, Magic, Netgen and KLayout with its Python module, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pip, and the `signoff` command, which is the project's sign-off tool. From a clone, the first command draws the core and the bank into `build/gds/`, the second runs the main job (the trim bench at the typical corner, into `build/trim`, which shows the bench's progress as it runs and then prints code, phase, ripple, THD, gain, supply current and load DC for both ranges), and the third runs the tests: the unit tests of the measurement, pole-fit, trim, drift, logic-driver, flow-report and kit-rule code, then compiles the model and runs `signoff run` on both configurations.

```
make layout
make trim
make test
```

You also need OpenVAF, Icarus Verilog, Yosys with read_slang, and OpenROAD-flow-scripts in `$FLOW_HOME` for the model, the controller's testbench and its flow. `make trim` and `make test` install the Python packages they import (numpy, pytest and klayout) first. CI runs `.ci/run`, which calls `make test`. `make layout-png` redraws the two pictures above, `make kit-rules` runs the kit-rule script alone, `make model` compiles the model, `make flow` takes the controller through the stock flow, and `make crossings` runs the crossing table. `make calibration` runs the power-up calibration on the model at every corner, and `make plots` runs the trim, drift and mismatch benches at their own corners into `build/plots` (several minutes) and draws the datasheet's curves from that run. The last three stay outside CI. `make help` lists every target.

## Sign-off

`signoff` judges every row of the specification, which is kept in the locked `signoff/linquad.limits.toml` and included by `signoff/linquad.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run whose only failures stand in `signoff/pending`, which CI prints, ends with SIGNOFF OPEN. `signoff/linquad_core.toml` holds the two drawn cells, with DRC, LVS, extraction, the kit-rule rows and one row on the core and bank alone.

The benches are:

| Bench | File | Prints |
| --- | --- | --- |
| trim | `linquad/trim.py` | per range: code, phase_lag_deg (AC and transient), ripple_db, gain_db, thd_pct, idd_ua, load_dc_ua, ibranch_ua |
| mismatch | `benches/mismatch.spice` | phase_low_deg, phase_high_deg at code 8, load_dc_ua |
| stability | `benches/stability.spice` | phase_margin_deg by Tian's method, codes 0, 8 and 15, both ranges |
| steps | `benches/steps.spice` | max_step_deg per range |
| op | `benches/op.spice` | sink_headroom_mv, iout_v, mo_headroom_mv, cascode_headroom_mv at codes 0 and 15 |
| switch | `benches/switch.spice` | ron_ohm, tie_ohm |
| poles | `linquad/poles.py` | second_pole_ratio, source_pole_ratio per range |
| drift | `linquad/drift.py` | lag_cold_deg, lag_hot_deg, window_low_c, window_high_c per range, code trimmed at typ and 27 °C |
| range_edge | `benches/range_edge.spice` | range_settle_us after each RANGE edge, codes 0 and 15 |
| model | `linquad/model.py` | phase_error_deg (model against netlist at code 8), the lag, gain and main pole of both, code_error_deg over all codes |
| logic | `linquad/logic.py` | failures of the controller's testbench and reset test (Icarus, no corner) |
| flow | `flow/harden.py` | setup_slack_ns, hold_slack_ns, violations of the controller through the stock flow (no corner) |
| core | `benches/core_trim.spice` | phase_lag_deg of the drawn core and bank alone (analog configuration) |
| kit_rules | `layout/kit_rules.py` | lu_b_worst_um, lu_b_violations, wide_space_worst_margin_um, wide_space_violations |

The trim bench runs the trim procedure of the chip's power-up calibration (`linquad/calibrate.py`): it simulates the AC phase at f for every code with the real source and load, and picks the code as the controller does, by a successive approximation on the sign of the error followed by the better of the two codes around 90 degrees (never past 0 or 15). It then sweeps the magnitude from f/5 to 3f at that code, and runs a whole-chain transient with a supply ramp and a 1 µA peak input. The phase, THD and mean load current of the transient are measured by `linquad/measure.py` over ten whole cycles. The poles bench fits the chain's transfer from f/20 to 200 f with partial fractions and reports the next pole above the main one; a pole within 10 % of a left-half-plane zero counts as a doublet.

## Open items

Every part of the specification is built. `signoff/pending` lists what is not met, which CI prints. The stretch rows that miss (the 3-degree code step and the one-trim temperature window) are printed by every run and gate nothing. The design review and its results are in `doc/design_review.rst`, and each design failure met on the way is a short note in `doc/notes/`.
