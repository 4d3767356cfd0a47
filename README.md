# linquad

linquad is a programmable quadrature phase shifter macro for the synchronous demodulator of an inductive proximity sensor on IHP SG13G2. The excitation current enters IIN, and IOUT delivers a copy of it that lags by 90 degrees at 500 kHz (RANGE = 0) or 2 MHz (RANGE = 1). A 4-bit CODE trims the pole of the all-pass onto the excitation frequency at each corner, so the lag stays within 90 ± 4 degrees after trim from 1.08 to 1.32 V and -40 to 85 C.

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

## Results

All figures below are from the schematic with estimated wire loads, not from an extracted layout. Each comes from `signoff sim signoff/linquad.toml BENCH --corner CORNER` with the bench named in the first column. Phase is the lag of the load current behind the source current. Where two figures are given, they are the low range and the high range.

| Figure (bench) | Limit | typ | slow | fast | slow_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| Trimmed code (trim) | 0 to 15 | 6 / 6 | 4 / 4 | 7 / 7 | 14 / 14 | 0 / 1 |
| Phase lag at f, trimmed code, deg (trim, AC) | 86 to 94 | 89.26 / 90.63 | 90.36 / 91.18 | 89.15 / 91.35 | 89.35 / 90.28 | 91.36 / 87.98 |
| Phase lag at f, whole-chain transient, deg (trim) | 86 to 94 | 89.27 / 90.64 | 90.37 / 91.20 | 89.16 / 91.37 | 89.36 / 90.29 | 91.39 / 88.01 |
| Ripple f/5 to 3f, dB (trim) | ≤ 1.5 | 0.21 / 0.46 | 0.27 / 0.57 | 0.16 / 0.46 | 0.17 / 0.44 | 0.41 / 0.62 |
| THD at f, 1 µA peak, % (trim) | ≤ 1 | 0.46 / 0.54 | 0.56 / 0.67 | 0.41 / 0.49 | 0.28 / 0.32 | 0.88 / 0.88 |
| Gain at f, dB (trim) | ±1.5 (project) | -0.22 / 0.01 | -0.69 / -0.44 | -0.05 / 0.20 | -0.27 / -0.04 | -1.04 / -0.67 |
| Supply current, µA (trim) | ≤ 100 at typ | 88.7 / 88.7 | 72.6 / 72.6 | 97.8 / 97.8 | 139.1 / 139.1 | 49.5 / 56.5 |
| Core branch current, µA (trim) | | 21.3 | 17.2 | 23.7 | 33.1 | 11.9 / 13.6 |
| Phase margin of the core loop, deg (stability) | ≥ 45 | 93.3 | 94.0 | 92.9 | 95.7 | 91.1 |
| Largest code step, deg (steps) | ≤ 3 (stretch) | 6.18 | 5.85 | 6.42 | 5.93 | 5.85 |
| Range switch on-resistance, Ω (switch) | ≤ 100 (project) | 19.4 | 79.5 | 11.6 | 51.3 | 10.6 |
| V(IIN) - Vdsat of the sink, mV (op) | ≥ 50 (project) | 170 | 267 | 80 | 158 | 188 |
| IOUT, lower of codes 0 and 15, V (op) | ≥ 0.3 (project) | 0.314 | 0.330 | 0.304 | 0.314 | 0.317 |

The phase sigma before trim at mid code, from 40 fixed-seed mismatch samples at the slow corner (mismatch bench), is 0.28 degree in the low range and 0.29 degree in the high range, against the specification's 1.5 degrees and its 1-degree stretch. The supply limit applies at the typical corner only. The largest code step misses its stretch row at every corner, because near the trim point one code moves gm by about 7 %. The MIM area is about 56,700 µm² (44 units of 35.9 µm by 35.9 µm).

## Signal interface

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | ground | 0 V | ground and substrate |
| IIN | analog in | 0.23 to 0.43 V | excitation current, from 1 MΩ in parallel with 2 pF |
| IOUT | analog out | held near 0.4 V by the load | quadrature current into 2 kΩ and 1 pF at 0.4 V |
| IREF | analog in | one NMOS VGS | 10 µA reference, sunk into the pin |
| RANGE | digital in | CMOS | 0 selects 500 kHz, 1 selects 2 MHz |
| CODE0 to CODE3 | digital in | CMOS | gm trim, I = 1.6 µA × (7 + CODE) per branch |

## Key parameters

| Parameter | Value |
| --- | --- |
| Branch current | 1.6 µA × (7 + CODE), 11.2 to 35.2 µA nominal |
| M1, M2, M3 | 24/2 µm (12 fingers), 16/2 µm (8 fingers), 6/2 µm (3 fingers) |
| C' | 19.3 pF in the high range, 84.9 pF in the low range |
| Output gain | MO = 11 × MR, standing PMOS source of 1.25 I at IOUT |
| Range switch | NMOS 100/0.13 µm between the section's bottom plates and IIN |

## Getting started

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pip, and the `signoff` command, which is the project's sign-off tool. From a clone, the first command runs the main job (the trim bench at the typical corner, printing code, phase, ripple, THD, gain and supply current for both ranges), and the second runs the tests: the unit tests of the measurement code, then `signoff run signoff/linquad.toml` over every bench and corner.

```
make trim
make test
```

Both install the Python packages they import (numpy and pytest) first. CI runs `.ci/run`, which calls `make test`.

## Sign-off

`signoff` judges every row of the specification, which is kept in the locked `signoff/linquad.limits.toml` and included by `signoff/linquad.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. While parts are still missing, the run ends with SIGNOFF OPEN, and everything not met or not built stands in `signoff/pending`, which CI prints.

The benches are:

| Bench | File | Prints |
| --- | --- | --- |
| trim | `linquad/trim.py` | per range: code, phase_lag_deg (AC and transient), ripple_db, gain_db, thd_pct, idd_ua, ibranch_ua |
| mismatch | `benches/mismatch.spice` | phase_low_deg, phase_high_deg at code 8 |
| stability | `benches/stability.spice` | phase_margin_deg by Tian's method, codes 0, 8 and 15, both ranges |
| steps | `benches/steps.spice` | max_step_deg per range |
| op | `benches/op.spice` | gmb1_ratio, sink_headroom_mv, iout_v at codes 0 and 15 |
| switch | `benches/switch.spice` | ron_ohm, tie_ohm |

The trim bench runs the trim procedure of the chip's power-up calibration: it simulates the AC phase at f for every code with the real source and load, takes the code nearest 90 degrees (never past 0 or 15), sweeps the magnitude from f/5 to 3f at that code, and runs a whole-chain transient with a supply ramp and a 1 µA peak input. The phase and THD of the transient are measured by `linquad/measure.py` over ten whole cycles.

## Not built yet

The drawn and extracted core, the Verilog-A model and its bench, the trim controller with its bench and flow, the planted faults, the two kit rules measured by the project's own script, and the datasheet are not built yet. Each is listed in `signoff/pending`, together with the rows that have no bench yet. The design review and its results are in `doc/design_review.rst`, and each design failure met on the way is a short note in `doc/notes/`.
