# linquad datasheet

linquad is a quadrature phase shifter macro for IHP SG13G2. It takes the excitation current of an inductive proximity sensor at IIN and delivers at IOUT a copy that lags it by 90 degrees at 500 kHz (RANGE = 0) or 2 MHz (RANGE = 1), for the synchronous demodulator of the sensor chip. A 4-bit CODE trims the pole of the all-pass onto the excitation frequency f, so after the power-up trim the lag lies within 90 ± 4 degrees from 1.08 to 1.32 V and from -40 to 85 °C.

The macro needs a 10 µA reference sunk into IREF and a supply. Its own bias comes from VDD, and the load at IOUT carries the signal with a few µA of DC. The trim controller `linquad_trim` is a small synthesised block that runs the power-up calibration with the chip's demodulator and drives CODE.

## Operation

IIN is the low-impedance node P of a current-mode MOS-C all-pass. M1 (gate Q, source P) and M2 (gate P, drain Q) form a flipped voltage follower with the capacitor C' between Q and P, so the voltage at Q follows the input current with the transfer (1 - sC'/gm)/(1 + sC'/gm). M3 copies V(Q) into an NMOS mirror whose output sinks from IOUT against a PMOS standing source. The output current is therefore the input current with a lag of 2 atan(ωC'/gm), which is 90 degrees at ω = gm/C'.

RANGE switches C' between Cu alone and Cu with the switched section, and CODE sets the core current, which moves gm over a span of 3.1 in current (see Design parameters). The largest step between neighbouring codes is 4.6 to 6.3 degrees, depending on the corner, so the trim lands within about half a step of 90 degrees.

You trim the macro at power-up by pulsing `start` on `linquad_trim`. The controller sets a code, waits for the chain to settle, asks the demodulator for the phase error and steps through a successive approximation from code 8, then keeps the better of the two codes around 90 degrees. It trims again on every start and on every RANGE edge, because the two ranges can trim to neighbouring codes and one trim holds only over part of the temperature range (see Temperature).

## Design parameters

| Parameter | Value |
| --- | --- |
| M1, M2, M3 | 24/2 µm (12 fingers), 16/2 µm (8 fingers), 6/2 µm (3 fingers) |
| C' at typ | 19.5 pF in the high range (Cu alone), 85.6 pF in the low range |
| DAC | IDAC = 10 µA / 78 × (7 + CODE) |
| Branch current at typ | I = 12 IDAC, measured 1.64 µA × (7 + CODE) |
| Output | split sink of 4 IDAC at R, MR with its own cascode, MO = 12 × MR, standing PMOS source of 17 IDAC at IOUT |
| Range switch | NMOS 100/0.13 µm in ten fingers between the section's bottom plates and IIN |

C' is the capacitance between Q and P of the extracted bank at f. It is taken from the bank's admittances at code 8 that the model bench writes (`blocks0_8_*.txt` and `blocks1_8_*.txt` of `signoff sim signoff/linquad.toml model --corner typ`), with the model bench's own formula for its bank term. The C' that the model bench prints adds the core's own 0.2 to 0.3 pF between Q and P.

The branch current per unit is the trim bench's ibranch_ua at typ, 21.31 µA at the trimmed code 6, divided by 7 + 6 (`signoff sim signoff/linquad.toml trim drift mismatch`). It lies 7 % above the nominal 12 × 10 µA / 78. Over codes 0 to 15 the same run gives 11.56 to 35.77 µA.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | ground | 0 V | ground and substrate |
| IIN | analog in | 0.23 to 0.43 V | excitation current, from a source of 1 MΩ in parallel with 2 pF |
| IOUT | analog out | held near 0.4 V by the load | quadrature current into 2 kΩ and 1 pF at 0.4 V, positive out of IOUT |
| IREF | analog in | one NMOS VGS, 0.26 to 0.37 V | 10 µA reference, sunk into the pin |
| RANGE | digital in | CMOS | 0 selects 500 kHz, 1 selects 2 MHz |
| CODE0 to CODE3 | digital in | CMOS | gm trim, from `linquad_trim` |

The controller's ports are listed under Trim controller.

## Electrical characteristics

Unless stated otherwise, the figures hold with the source and load given in the pin table, IREF = 10 µA, the trimmed code and a 1 µA peak input. The corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C, passives wcs), fast (ff, 1.32 V, 85 °C, passives bcs), slow_hot (ss, 1.08 V, 85 °C, wcs) and fast_cold (ff, 1.32 V, -40 °C, bcs). Where a cell holds two figures, they are the low range and the high range.

Every figure in the table comes from `signoff run signoff/linquad.toml`, from the bench named in the last column. In that run the core and the capacitor bank are simulated from their C-only extraction, and the DAC, bias, output stage and drivers are schematics with estimated wire loads between the blocks. The model bench compares the Verilog-A model with that netlist.

| Parameter | Limit | typ | slow | fast | slow_hot | fast_cold | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Trimmed code | 0 to 15 | 6 / 6 | 4 / 5 | 7 / 7 | 14 / 14 | 0 / 1 | trim |
| Lag at f, AC, deg | 86 to 94 | 89.43 / 90.81 | 90.98 / 88.42 | 88.94 / 91.02 | 89.74 / 90.65 | 91.17 / 87.66 | trim |
| Lag at f, whole-chain transient, deg | 86 to 94 | 89.44 / 90.82 | 90.99 / 88.44 | 88.95 / 91.03 | 89.75 / 90.66 | 91.19 / 87.69 | trim |
| Gain at f, dB | ±1.5 | -0.47 / -0.25 | -1.08 / -0.81 | -0.17 / 0.06 | -0.43 / -0.20 | -0.80 / -0.54 | trim |
| Magnitude ripple, f/5 to 3f, dB | ≤ 1.5 | 0.19 / 0.43 | 0.26 / 0.54 | 0.15 / 0.44 | 0.16 / 0.42 | 0.38 / 0.59 | trim |
| THD at f, 1 µA peak, % | ≤ 1 | 0.48 / 0.57 | 0.61 / 0.65 | 0.42 / 0.51 | 0.28 / 0.34 | 0.91 / 0.94 | trim |
| Supply current, µA | ≤ 100 at typ | 90.2 / 90.2 | 72.8 / 79.3 | 100.6 / 100.6 | 140.6 / 140.6 | 50.7 / 57.8 | trim |
| DC into the load, µA | ±5 | 0.68 / 0.68 | 3.44 / 3.67 | -2.13 / -2.14 | -0.33 / -0.33 | 1.14 / 1.28 | trim |
| Second pole over f, source's 2 pF out | ≥ 10 | 75.9 / 19.1 | 78.3 / 20.1 | 70.2 / 17.8 | 76.8 / 19.3 | 68.8 / 18.8 | poles |
| Phase margin of the core loop, codes 0, 8, 15, deg | ≥ 45 | 93.3 | 94.0 | 92.9 | 96.0 | 91.0 | stability |
| Largest step between adjacent codes, deg | ≤ 3 (stretch) | 6.13 | 5.85 | 6.29 | 5.87 | 5.78 | steps |
| Settling after a RANGE edge, codes 0 and 15, µs | ≤ 10 | 4.08 | 4.61 | 3.58 | 5.36 | 2.99 | range_edge |
| Range switch on-resistance, Ω | ≤ 100 | 19.4 | 79.5 | 11.6 | 51.3 | 10.6 | switch |
| Model lag minus netlist lag at code 8, deg | ≤ 2 | 0.77 / 0.74 | 0.69 / 0.98 | 0.82 / 0.53 | 0.86 / 0.61 | 0.69 / 0.81 | model |

The limits of the lag, ripple, THD, supply, phase sigma, loop stability and model rows are the specification's. The gain, load DC, second pole, RANGE settling and switch rows are the project's own. The supply limit applies at the typical corner, where code 7, one step above the trim, would draw about 97 µA. The largest code step misses its 3-degree stretch row at every corner, because near the trim point one code moves gm by about 7 %.

## Phase error before and after trim

The phase error is the lag at f minus 90 degrees, positive for too much lag. Before trim it is taken at mid code (model bench, netlist lag at code 8), and after trim at the trimmed code (trim bench, AC).

| Corner | Before trim, code 8, deg | After trim, deg |
| --- | --- | --- |
| typ | -5.93 / -5.08 | -0.57 / +0.81 |
| slow | -10.33 / -10.32 | +0.98 / -1.58 |
| fast | -3.67 / -1.88 | -1.06 / +1.02 |
| slow_hot | +12.13 / +14.53 | -0.26 / +0.65 |
| fast_cold | -26.25 / -26.19 | +1.17 / -2.34 |

The trim window is centred on the corners rather than on mid code, so fast_cold trims to code 0 or 1 and slow_hot to code 14. A part would run out of codes only if its lag lay 5.2 degrees below the fast_cold curve (low range, code 0) or 5.2 degrees above the slow_hot curve (high range, code 15). The phase sigma below is about 0.55 degree.

![Lag at f against code](lag_code.png)

Lag at f against CODE at the five corners, from the code search of the trim bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

![Magnitude and lag against frequency at the trimmed code](response.png)

Magnitude and lag against frequency at the trimmed code and the five corners, from the AC sweep of the trim bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

## DC current into the load

The standing source carries the quiescent current of the output device from VDD, so the load sees only the difference. At the trimmed code the mean load current lies between -2.14 and +3.67 µA over the corners (trim bench). Over 40 fixed-seed mismatch samples at the slow corner and code 8, it has a mean of 4.26 µA, a sigma of 0.78 µA and a largest value of 5.94 µA (mismatch bench). A demodulator with a duty-cycle error leaks that error times this DC into its result.

## Mismatch

From 40 fixed-seed mismatch samples at the slow corner (1.08 V, -40 °C), at mid code and before trim, the phase sigma is 0.53 degree at 500 kHz and 0.57 degree at 2 MHz (mismatch bench). The specification allows 1.5 degrees and sets a stretch of 1 degree.

![Lag over the mismatch samples](mismatch.png)

Lag at f and code 8 over the 40 mismatch samples at the slow corner, from the mismatch bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

## Temperature

The pole gm/C' moves with temperature at a fixed code by 0.19 to 0.21 degree per °C. With the code trimmed at the typical corner and 27 °C (code 6 in both ranges), the lag reaches 76.7 / 77.0 degrees at -40 °C and 100.0 / 102.7 degrees at 85 °C (drift bench). One trim therefore holds 90 ± 4 degrees from 8.8 to 51.7 °C in the low range and from 4.0 to 42.3 °C in the high range, that is from 8.8 to 42.3 °C in both. You must trim again when the die temperature leaves that window, which the controller does on every start.

![Lag against temperature at a fixed code](drift.png)

Lag at f against temperature at typ with the code trimmed at 27 °C, from the drift bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

## Poles, stability and RANGE edges

The second pole of the chain, with the source's 2 pF taken out, lies at 17.8 f or more (high range, fast corner). It is the output mirror's pole at R. With the source's 2 pF in, the input forms its own pole at 6.4 to 8.1 f in the high range, which the ripple figures include. The loop of M2, Q, M1 and P has a phase margin of 91 degrees or more at codes 0, 8 and 15 in both ranges (stability bench, Tian's method).

After a RANGE edge, V(IIN) and V(Q) settle within 0.5 mV in at most 5.4 µs (range_edge bench). The edge from 1 to 0 is the slow one, because Cu's charge spreads over the whole bank and M1 briefly cuts off. The controller ignores the demodulator for 12.8 µs after each edge.

## Trim controller

`linquad_trim` (`rtl/linquad_trim.sv`) runs from a 10 MHz clock.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously to clk |
| start | in | 1 | a rising edge starts a trim, also during one |
| range | in | 1 | the macro's RANGE pin, synchronised inside |
| meas_req | out | 1 | one-cycle request for a phase error at the settled code |
| err | in | 8 | signed phase error from the demodulator, positive for a lag above 90 degrees |
| err_valid | in | 1 | one-cycle pulse that answers a request |
| code | out | 4 | CODE of the macro |
| busy | out | 1 | high during a trim |
| done | out | 1 | high once a trim has ended, low during a trim |

start, err and err_valid must come from the clk domain. The demodulator must answer each request with exactly one err_valid pulse, in order, restart its average at the request, and answer within 100 µs.

| Parameter | Default | Function |
| --- | --- | --- |
| SETTLE_CYCLES | 200 (20 µs) | wait after each code change before a request |
| RANGE_BLANK_CYCLES | 128 (12.8 µs) | answers are ignored after a RANGE edge |
| ANSWER_TIMEOUT_CYCLES | 1000 (100 µs) | a request with no answer is given up and asked again |

The controller acts only on the first answer to its own request, and never compares past code 15 or below code 0. Each of the ten trims of the trim bench, at the five corners in both ranges, took six measurements (`signoff sim signoff/linquad.toml trim drift mismatch`). On the model with a demodulator that averages 16 cycles of f, a trim took 325 µs in the low range and 174 µs in the high range (`doc/calibration.rst`). When a restart or the timeout abandons a request, the controller holds its next request until the owed answer has arrived and been discarded, or for one more timeout. An answer that comes more than about 220 µs after its request is therefore taken for the answer to the retry, which is why the demodulator's latency is bounded. A demodulator that never answers shows as busy staying high.

The controller's testbench (`benches/logic/`, Icarus) returns err late with the old value held until then, sends stray pulses, and covers all corner curves, err all positive and all negative, and a crossing at every code. It has 141 cases and reports no failure in the logic bench. Through the kit's stock OpenROAD flow (`flow/harden.py`) the controller has 351 cells and 5,104 µm² of cell area. At the slow and fast corners with a 5 % derate, its worst setup slack is 77.7 ns and its worst hold slack 0.135 ns, with no routing or antenna violation.

## Model

`model/linquad.va` is a Verilog-A model of the whole chain for OpenVAF, with the pin order of the macro. It solves the nodal equations at P, Q and R with ddt on the internal nodes: M1 and M2 with the conductance gP at P (gmb1, gds1 and the sink) and gQ at Q, C' between Q and P with Cp and Cq, M3 into the output mirror with Cr, and the output as the mirror ratio times the mirror's input current, less the output's DC current. Its parameters come from AC admittances of three block simulations at the same corner, held at the macro's operating point: the extracted core, the extracted bank, and the other blocks with their wire loads. gm and the conductances scale with the DAC current by exponents taken from the same block simulations at codes 0, 8 and 15.

The model lags 0.53 to 0.98 degree more than the extracted netlist at code 8 (model bench), and at most 1.22 degrees more at any code. Most of the difference comes from the coupling through the bias lines (the DAC output and the NMOS reference line), which the model leaves out. Because of that offset, the model trims one code higher than the netlist in three of the ten corner and range cases, where the netlist's two codes around 90 degrees lie nearly equally far from it. The model does not move charge when RANGE switches the capacitor, so RANGE transients are shown on the transistors only.

`make calibration` runs the whole power-up calibration on the model with the controller in Icarus, at every corner and range, and records the result in `doc/calibration.rst`. In its last run every trim ended on the code that the Python procedure picks from the model's own curve, with the model's lag at 88.5 to 92.0 degrees.

## Area

| Block | Area | Source |
| --- | --- | --- |
| linquad_core | 1,036.8 µm² (83.4 × 12.4 µm) | drawn |
| linquad_capbank | 91,012 µm² (455.7 × 199.7 µm) | drawn |
| DAC, bias, output, drivers | about 11,000 µm² | estimate, 2.5 times their 4,420 µm² of gate area |
| linquad_trim | 5,104 µm² of cells, about 12,800 µm² placed | stock flow, at 40 % utilisation |

The analog part of the macro therefore takes about 0.103 mm², most of it the 44 MIM units of the bank.

![linquad_core](linquad_core.png)

linquad_core as drawn by `make layout`, pictured by `make layout-png`.

![linquad_capbank](linquad_capbank.png)

linquad_capbank as drawn by `make layout`, pictured by `make layout-png`, with its pin area enlarged seven times below it.

## Limitations

THD at fast_cold is 0.91 / 0.94 % against the 1 % limit. At that corner the high range's code 0 would lag 93.44 degrees and distort about 1.1 %, so the trim keeps code 1 unless the lag falls by more than 0.55 degree. The largest code step of about 6 degrees misses the stretch row of 3 degrees. The figures of the schematic blocks include estimated wire loads only, and noise is not characterised.
