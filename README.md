# linquad

linquad is a programmable quadrature phase shifter macro for the synchronous demodulator of an inductive proximity sensor on IHP SG13G2. The excitation current enters IIN, and IOUT delivers a copy of it that lags by 90 degrees at 500 kHz (RANGE = 0) or 2 MHz (RANGE = 1). A 4-bit CODE trims the pole of the all-pass onto the excitation frequency at each corner, so the lag stays within 90 ± 4 degrees after trim from 1.08 to 1.32 V and -40 to 85 °C.

The core is a three-transistor NMOS current-mode MOS-C all-pass with the transfer (1 - sC'/gm)/(1 + sC'/gm). M1 (gate Q, source P) and M2 (gate P, drain Q) form a flipped voltage follower with the capacitor bank C' between Q and P, and M3 copies V(Q) into the output mirror without touching any bias line, so gm3/gm stays fixed while CODE moves the pole. Every block is a hand-written SPICE subcircuit of sg13_lv devices and cap_cmim.

```
 IIN ──► P ┌──────────── core ───────────┐ Q ──► M3 ──► R ┌── output ──┐
           │ M1 follower, gate Q, src P  │      (gate Q)  │ MR diode    │
           │ M2 gate P, drain Q          │                │ MO, cascode ├──► IOUT
           │ C' = capbank between Q and P│                │ PMOS source │
           └─────────────────────────────┘                └─────────────┘
 IREF ──► dac (7 + CODE units, cascoded) ──► bias ──► sink at P, source at Q, cascode gate
 RANGE, CODE[3:0] ──► drivers ──► range switch, damper switch, DAC cell switches
```

The datasheet for a platform team that drops the macro in is `doc/datasheet.md`.

## Results

The core and the capacitor bank are drawn (`layout/linquad_core.py`), and every row is judged with both simulated from their C-only extraction. The DAC, bias, output, damper, internal reference and drivers are still schematics, with estimated wire loads between the blocks. Every row of the specification is met in IREF mode. In the tracking mode (TRACK high), every project row is met but two, which stand in `signoff/pending`: the VDD pin at the next code at typ (101.5 µA against 100) and the largest code step (3.9 degrees against 3). `signoff run signoff/linquad.toml` therefore ends SIGNOFF OPEN, and `signoff run signoff/linquad_core.toml` ends SIGNOFF PASS for the drawn cells (DRC, LVS, the kit-rule rows and the core alone). The datasheet (`doc/datasheet.md`) gives every figure of that run by corner and range, with the bench that made it, and the crossings of the specification's ranges are in `doc/crossings.rst`.

In the tracking mode one trim at 27 °C and 1.2 V holds the lag within 87.9 to 92.2 degrees from -40 to 85 °C and 1.08 to 1.32 V at tt, ss and ff with their passives, where IREF mode needs a new trim outside 11.9 to 43.2 °C. The stretch rows that miss are printed by every run and gate nothing: the largest code step in IREF mode (6.14 degrees against 3) and in the tracking mode (3.86 against the aim of 2), one trim held from -40 to 85 °C in IREF mode (76.0 and 102.6 degrees at the ends) and within 90 ± 2 degrees in the tracking mode (92.2 at ff), the supply of the VDD pin plus IREF at typ (102.5 µA against the 100 µA goal), and the VDD pin at the trimmed code plus one against the aim of 95 µA (99.5 µA). The supply row of the specification counts the VDD pin alone: 92.5 µA at typ, and the project's row at the next code holds it within 100 µA there too. These figures come from `signoff run signoff/linquad.toml` on the circuit of this commit, and `.ci/run` gives the time of the whole sign-off.

![linquad_core](doc/linquad_core.png)

![linquad_capbank](doc/linquad_capbank.png)

## Signal interface

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | ground | 0 V | ground and substrate |
| IIN | analog in | 0.23 to 0.43 V | excitation current, from 1 MΩ in parallel with 2 pF |
| IOUT | analog out | held near 0.4 V by the load | quadrature current into 2 kΩ and 1 pF at 0.4 V |
| IREF | analog in | one NMOS VGS | 10 µA reference, sunk into the pin, copied by the DAC in IREF mode only |
| RANGE | digital in | CMOS | 0 selects 500 kHz, 1 selects 2 MHz |
| TRACK | digital in | CMOS | 0 selects IREF mode, 1 the tracking mode with the internal reference |
| CODE0 to CODE3 | digital in | CMOS | gm trim, sets the branch current I = 12 IDAC |

## Key parameters

The device sizes, C', the branch current per code, the output stage and the range switch are given, with the runs that measured them, under Design parameters in the datasheet (`doc/datasheet.md`).

## Getting started

You need ngspice 45, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 or newer with its venv module, and the `signoff` command, which is the project's sign-off tool. From a clone, the first command draws the core and the bank into `build/gds/`, the second runs the main job (the trim bench at the typical corner, into `build/trim`, which shows the bench's progress as it runs and then prints code, phase, ripple, THD, gain, supply current and load DC for both ranges), and the third runs the tests: the unit tests of the measurement, pole-fit, trim, drift, model-parameter, logic-driver, flow-report and kit-rule code, then compiles the model and runs `signoff run` on both configurations.

```
make layout
make trim
make test
```

You also need OpenVAF, Icarus Verilog, Yosys with read_slang, and OpenROAD-flow-scripts in `$FLOW_HOME` for the model, the controller's testbench and its flow. Every target that runs Python first makes a virtual environment in `build/venv` with the `python3` in your PATH and installs the packages that the project imports (numpy, pytest and KLayout's Python module) into it, because a distribution's own Python refuses pip. Its `bin/` comes first in PATH for every recipe, so the benches that `signoff` starts run in it too, and you can run a test by hand with `build/venv/bin/python3 -m pytest tests`. CI runs `.ci/run`, which first checks every tool and its version with `.ci/tools` (installing what apt gives, the venv module among it, and stopping with the tool, the version found and the version needed otherwise), then calls `make test`. `make layout-png` redraws the two pictures above, `make kit-rules` runs the kit-rule script alone, `make model` compiles the model, `make flow` takes the controller through the stock flow, and `make crossings` runs the crossing table. `make calibration` runs the power-up calibration on the model at every corner, and `make plots` runs the trim, drift and mismatch benches at their own corners into `build/plots` (several minutes) and draws the datasheet's curves from that run. The last three stay outside CI. `make help` lists every target.

## Sign-off

`signoff` judges every row of the specification, which is kept in the locked `signoff/linquad.limits.toml` and included by `signoff/linquad.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. A run whose only failures stand in `signoff/pending`, which CI prints, ends with SIGNOFF OPEN. `signoff/linquad_core.toml` holds the two drawn cells, with DRC, LVS, extraction, the kit-rule rows and one row on the core and bank alone.

The benches are:

| Bench | File | Prints |
| --- | --- | --- |
| trim, trim_track | `linquad/trim.py`, with `--mode track` for the tracking mode | per range: code, phase_lag_deg (AC and transient), ripple_db, gain_db, thd_pct, idd_ua (VDD pin), idd_total_ua (VDD pin and IREF), load_dc_ua, next_code and idd_next_ua (VDD pin by operating point at the trimmed code plus one, code 15 at the top), ibranch_ua |
| supply | `linquad/supply.py` | per range: code trimmed at the corner's own supply, lag_low_supply_deg and lag_high_supply_deg with that code held at 1.08 and 1.32 V, supply_shift_deg |
| thd | `linquad/thd.py` | per range: code, phase_lag_deg, ibranch_ua and thd_pct at the trimmed code, for the THD row at the cold, fast, low-supply crossing with 40 mismatch samples |
| mismatch | `benches/mismatch.spice` | phase_low_deg, phase_high_deg at code 8, load_dc_ua |
| stability | `benches/stability.spice` | phase_margin_deg by Tian's method, codes 0, 8 and 15, both ranges |
| steps | `benches/steps.spice` | max_step_deg per range |
| op | `benches/op.spice` | sink_headroom_mv, iout_v, mo_headroom_mv, cascode_headroom_mv at codes 0 and 15 |
| switch | `benches/switch.spice` | ron_ohm, tie_ohm |
| poles | `linquad/poles.py` | second_pole_ratio, source_pole_ratio per range |
| drift | `linquad/drift.py` | lag_cold_deg, lag_hot_deg, window_low_c, window_high_c per range, code trimmed at typ and 27 °C |
| range_edge | `benches/range_edge.spice` | range_settle_us after each RANGE edge, codes 0 and 15 |
| hold_track | `linquad/hold.py --mode track` | per range: code trimmed at 27 °C and 1.2 V, lag_deg with that code at -40 to 85 °C and 1.08 to 1.32 V, lag_min_deg, lag_max_deg |
| steps_track | `benches/steps_track.spice` | max_step_track_deg per range, tracking mode |
| mismatch_track | `benches/mismatch_track.spice` | phase_low_track_deg, phase_high_track_deg at code 8, tracking mode |
| track_edge | `benches/track_edge.spice` | track_settle_us after each TRACK edge, codes 0 and 15, low range |
| ref_startup | `benches/ref_startup.spice` | ref_settle_us after a 1 µs and a 1 ms supply ramp, idle_ua and idle_shift_ua against the operating point, tracking mode, code 8 |
| model, model_track | `linquad/model.py`, with `--mode track` for the tracking mode | phase_error_deg (model against netlist at code 8), the lag, gain and main pole of both, code_error_deg over all codes |
| logic | `linquad/logic.py` | failures of the controller's testbench and reset test (Icarus, no corner) |
| flow | `flow/harden.py` | setup_slack_ns, hold_slack_ns, violations of the controller through the stock flow (no corner) |
| core | `benches/core_trim.spice` | phase_lag_deg of the drawn core and bank alone (analog configuration) |
| kit_rules | `layout/kit_rules.py` | lu_b_worst_um, lu_b_violations, wide_space_worst_margin_um, wide_space_violations |

The internal reference has a deck of its own, `benches/ref.spice`, which runs the block alone with a replica of M2 and prints its current, gm over temperature and supply, start-up, enable time and noise. It is not a sign-off bench. You run it with ngspice after a corner's header, such as the `header.spice` that `signoff sim` writes into each run folder, and a `.spiceinit` that loads the kit's OSDI models.

The trim bench runs the trim procedure of the chip's power-up calibration (`linquad/calibrate.py`): it simulates the AC phase at f for every code with the real source and load, and picks the code as the controller does, by a successive approximation on the sign of the error followed by the better of the two codes around 90 degrees (never past 0 or 15). It then sweeps the magnitude from f/5 to 3f at that code, and runs a whole-chain transient with a supply ramp and a 1 µA peak input. The transient settles for the whole cycles that cover 20 µs, the controller's wait after a code change (10 cycles at 500 kHz, 40 at 2 MHz), and the phase, THD and mean load current are then measured by `linquad/measure.py` over ten whole cycles. Last, an operating point at the next code gives the VDD pin's current there. The poles bench fits the chain's transfer from f/20 to 200 f with partial fractions and reports the next pole above the main one; a pole within 10 % of a left-half-plane zero counts as a doublet.

## Open items

Every part of the specification is built. `signoff/pending`, which CI prints, holds the two rows of the tracking mode that miss, with their attempts. The stretch rows that miss are listed under Results. THD at the cold, fast, low-supply crossing and at the split-passive crossings meets its row but not the aim of 0.8 % (`doc/crossings.rst`), the VDD pin at the next code misses the aim of 95 µA, and in IREF mode one trim still holds only over part of the temperature range, which the tracking mode widens to the whole. The tracking mode's start-up kicks the reference only once after power-up or a TRACK edge. The design review and its results are in `doc/design_review.rst`, and each design failure met on the way is a short note in `doc/notes/`.
