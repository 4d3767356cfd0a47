# linquad datasheet

linquad is a quadrature phase shifter macro for IHP SG13G2. It takes the excitation current of an inductive proximity sensor at IIN and delivers at IOUT a copy that lags it by 90 degrees at 500 kHz (RANGE = 0) or 2 MHz (RANGE = 1), for the synchronous demodulator of the sensor chip. A 4-bit CODE trims the pole of the all-pass onto the excitation frequency f, so after the power-up trim the lag lies within 90 ± 4 degrees from 1.08 to 1.32 V and from -40 to 85 °C.

In IREF mode (TRACK = 0) the macro needs a 10 µA reference sunk into IREF and a supply. In the tracking mode (TRACK = 1) an internal reference sets the current instead, so that gm follows 1/R of a poly resistor rather than temperature, and one trim holds over the whole temperature range (see Tracking mode). Its own bias comes from VDD, and the load at IOUT carries the signal with a few µA of DC. The trim controller `linquad_trim` is a small synthesised block that runs the power-up calibration with the chip's demodulator and drives CODE.

## Operation

IIN is the low-impedance node P of a current-mode MOS-C all-pass. M1 (gate Q, source P) and M2 (gate P, drain Q) form a flipped voltage follower with the capacitor C' between Q and P, so the voltage at Q follows the input current with the transfer (1 - sC'/gm)/(1 + sC'/gm). M3 copies V(Q) into an NMOS mirror whose output sinks from IOUT against a PMOS standing source. The output current is therefore the input current with a lag of 2 atan(ωC'/gm), which is 90 degrees at ω = gm/C'. In the high range a damper, a series RC of four MIM units and 47 kΩ from Q to VSS, is switched in with RANGE. It costs about 0.8 dB of gain and keeps the second harmonic that the source's 2 pF raises at Q within the THD limit (see Distortion).

RANGE switches C' between Cu alone and Cu with the switched section, and CODE sets the core current, which moves gm over a span of 3.1 in current (see Design parameters). The DAC's cells return through one NMOS cascode, so their current does not follow VDD. The largest step between neighbouring codes is 5.73 to 6.14 degrees, depending on the corner (steps bench), so the trim lands within about half a step of 90 degrees.

With TRACK high, the DAC copies an internal reference in place of IREF. It is a self-biased constant-gm cell whose NMOS pair runs at about the current per square of M2, with its gm set by a poly resistor (rppd with a series segment of rhigh). The core's current is a fixed multiple of the reference's, so the core's gm follows 1/R rather than temperature, and C' of cap_cmim hardly moves with temperature. A pedestal of 4 units under the binary DAC leaves IDAC = Iu × (11 + CODE) in that mode, a span of 2.36 in current, which the spread of R and C' over the corners needs (see Tracking mode).

You trim the macro at power-up by pulsing `start` on `linquad_trim`. The controller sets a code, waits for the chain to settle, asks the demodulator for the phase error and steps through a successive approximation from code 8, then keeps the better of the two codes around 90 degrees. It trims again on every start, and on every RANGE or TRACK edge once a trim has been started, because the two ranges can trim to neighbouring codes, the internal reference and IREF trim to different codes, and one trim holds only over part of the temperature range (see Temperature).

## Design parameters

| Parameter | Value |
| --- | --- |
| M1, M2, M3 | 24/2 µm (12 fingers), 16/2 µm (8 fingers), 6/2 µm (3 fingers) |
| C' at typ | 19.5 pF in the high range (Cu alone), 85.6 pF in the low range |
| DAC | IDAC = 10 µA / 72 × (7 + CODE), cells of 1/25 µm behind one 4/1 µm NMOS cascode |
| Branch current at typ | I = 12 IDAC, measured 1.67 µA × (7 + CODE) |
| PMOS mirror unit | one finger of 15/3 µm |
| Output | split sink of 4 IDAC at R, MR with its own cascode, MO = 13 × MR, standing PMOS source of 18 IDAC at IOUT |
| Bias legs | NMOS reference leg and cascode-gate leg at IDAC / 2 each, every device a series pair of unit devices |
| DAC in the tracking mode | IDAC = Iu × (11 + CODE), the cells' gate line switched from the IREF diode to a 6-unit diode fed by the reference, and a pedestal of 4 units switched in |
| Internal reference | beta multiplier with K = 4, MA 3/24 µm and MB four of those, NMOS cascodes, PMOS mirror 6/18 µm with an output leg of twice the branch, R = 228 kΩ at typ (rppd with 17 % of it in rhigh), branches 0.31 µA and output 0.62 µA at typ, start-up from a copy of the branch current |
| Damper, high range only | four 35.9 µm MIM units (about 7.7 pF) and 47 kΩ of rppd in series from Q to VSS, NMOS switch 1/0.13 µm |
| Range switch | NMOS 100/0.13 µm in ten fingers between the section's bottom plates and IIN |

C' is the capacitance between Q and P of the extracted bank at f. It is taken from the bank's admittances at code 8 that the model bench writes (`blocks0_8_*.txt` and `blocks1_8_*.txt` of `signoff sim signoff/linquad.toml model --corner typ`), with the model bench's own formula for its bank term. The C' that the model bench prints adds the core's own 0.2 to 0.3 pF between Q and P.

The branch current per unit is the trim bench's ibranch_ua at typ, 21.76 µA at the trimmed code 6, divided by 7 + 6 (`signoff run signoff/linquad.toml`). It lies 0.4 % above the nominal 12 × 10 µA / 72, because the cascode holds the cells' drains near the diode's. Over codes 0 to 15 the same run gives 11.82 to 36.45 µA.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | ground | 0 V | ground and substrate |
| IIN | analog in | 0.23 to 0.43 V | excitation current, from a source of 1 MΩ in parallel with 2 pF |
| IOUT | analog out | held near 0.4 V by the load | quadrature current into 2 kΩ and 1 pF at 0.4 V, positive out of IOUT |
| IREF | analog in | one NMOS VGS, 0.27 to 0.37 V | 10 µA reference, sunk into the pin and copied by the DAC in IREF mode. In the tracking mode the pin still sinks the current into its own diode, which the DAC no longer copies, so the source can stay connected or the pin can be left open |
| RANGE | digital in | CMOS | 0 selects 500 kHz, 1 selects 2 MHz |
| TRACK | digital in | CMOS | 0 selects IREF mode, 1 the tracking mode with the internal reference |
| CODE0 to CODE3 | digital in | CMOS | gm trim, from `linquad_trim` |

The controller's ports are listed under Trim controller.

## Electrical characteristics

Unless stated otherwise, the figures hold with the source and load given in the pin table, IREF = 10 µA, the trimmed code and a 1 µA peak input. The corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, -40 °C, passives wcs), fast (ff, 1.32 V, 85 °C, passives bcs), slow_hot (ss, 1.08 V, 85 °C, wcs) and fast_cold (ff, 1.32 V, -40 °C, bcs). Where a cell holds two figures, they are the low range and the high range.

Every figure in the table comes from `signoff run signoff/linquad.toml`, from the bench named in the last column. In that run the core and the capacitor bank are simulated from their C-only extraction, and the DAC, bias, output stage, damper and drivers are schematics with estimated wire loads between the blocks. The model bench compares the Verilog-A model with that netlist.

| Parameter | Limit | typ | slow | fast | slow_hot | fast_cold | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Trimmed code | 0 to 15 | 6 / 6 | 4 / 4 | 7 / 8 | 13 / 14 | 0 / 1 | trim |
| Lag at f, AC, deg | 86 to 94 | 88.89 / 90.62 | 88.78 / 89.80 | 89.58 / 89.52 | 90.19 / 89.45 | 91.72 / 89.03 | trim |
| Lag at f, whole-chain transient, deg | 86 to 94 | 88.90 / 90.63 | 88.79 / 89.81 | 89.59 / 89.53 | 90.19 / 89.46 | 91.75 / 89.05 | trim |
| Gain at f, dB | ±1.5 | 0.21 / -0.25 | -0.43 / -0.77 | 0.53 / -0.00 | 0.27 / -0.06 | -0.14 / -0.68 | trim |
| Magnitude ripple, f/5 to 3f, dB | ≤ 1.5 | 0.15 / 0.29 | 0.28 / 0.45 | 0.06 / 0.48 | 0.11 / 0.30 | 0.34 / 0.31 | trim |
| THD at f, 1 µA peak, % | ≤ 1 | 0.47 / 0.50 | 0.56 / 0.60 | 0.43 / 0.41 | 0.29 / 0.29 | 0.91 / 0.81 | trim |
| Supply current at the VDD pin, µA | ≤ 100 at typ | 92.5 / 92.5 | 77.9 / 77.9 | 100.1 / 107.1 | 140.1 / 146.9 | 50.8 / 57.9 | trim |
| Supply current at the VDD pin at the trimmed code plus one, µA | ≤ 100 at typ (project), 95 (stretch) | 99.5 / 99.5 | 84.7 / 84.7 | 107.1 / 114.1 | 146.9 / 153.7 | 57.9 / 65.0 | trim |
| Supply current with IREF, µA | ≤ 100 at typ (stretch) | 102.5 / 102.5 | 87.8 / 87.8 | 110.1 / 117.1 | 150.0 / 156.8 | 60.8 / 67.9 | trim |
| Lag shift over 1.08 to 1.32 V at the trimmed code, deg | ≤ 1 | 0.48 / 0.50 | 0.76 / 0.80 | 0.35 / 0.36 | 0.42 / 0.46 | 0.72 / 0.75 | supply |
| DC into the load, µA | ±5 | -0.01 / -0.01 | 3.12 / 3.12 | -3.01 / -3.23 | -1.62 / -1.72 | 0.83 / 0.92 | trim |
| Core branch current, µA |  | 21.8 / 21.8 | 18.0 / 18.0 | 23.8 / 25.4 | 32.8 / 34.3 | 11.9 / 13.6 | trim |
| Second pole over f, source's 2 pF out | ≥ 10 | 72.9 / 18.1 | 76.2 / 19.3 | 67.0 / 16.7 | 73.7 / 18.8 | 65.5 / 17.8 | poles |
| Phase margin of the core loop, codes 0, 8, 15, deg | ≥ 45 | 96.8 | 97.0 | 97.4 | 99.6 | 94.2 | stability |
| Largest step between adjacent codes, deg | ≤ 3 (stretch) | 6.01 | 5.73 | 6.14 | 5.74 | 5.76 | steps |
| Settling after a RANGE edge, codes 0 and 15, µs | ≤ 10 | 4.06 | 4.46 | 3.61 | 5.25 | 3.05 | range_edge |
| Range switch on-resistance, Ω | ≤ 100 | 19.4 | 79.5 | 11.6 | 51.3 | 10.6 | switch |
| MO and its cascode above Vdsat, codes 0 and 15, mV | ≥ 0 | 18.1 / 73.2 | 18.3 / 145 | 17.4 / 11.3 | 26.0 / 9.66 | 9.07 / 145 | op |
| Model lag minus netlist lag at code 8, deg | ≤ 2 | 0.92 / 0.58 | 0.93 / 0.38 | 0.88 / 0.74 | 0.95 / 0.68 | 0.86 / 0.50 | model |

The limits of the lag, ripple, THD, supply, phase sigma, loop stability and model rows are the specification's. The gain, load DC, supply shift, second pole, RANGE settling, headroom and switch rows are the project's own. The supply row of the specification reads the VDD pin alone, and applies at the typical corner. The 10 µA that the macro sinks at IREF flows through it too, which the row with IREF adds (a stretch row with the 100 µA goal, missed by 2.5 µA). The row at the trimmed code plus one is the project's: a part near a code boundary trims one code higher, and the VDD pin must stay within the specification's 100 µA there too. It is read by operating point at the next code (code 15 at the top), and its stretch row of 95 µA leaves room for an internal reference. For the MO row the first figure is MO at code 0 and the second its cascode at code 15. The largest code step misses its 3-degree stretch row at every corner, because near the trim point one code moves gm by about 7 %.

## Tracking mode

With TRACK high, every figure below comes from `signoff run signoff/linquad.toml` as well, from the tracking-mode benches named in the last column, with the same source, load and corners as in IREF mode. The rows of this mode are the project's own, and where a cell holds two figures they are the low range and the high range.

| Parameter | Limit | typ | slow | fast | slow_hot | fast_cold | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Trimmed code | 0 to 15 | 6 / 7 | 13 / 14 | 1 / 1 | 13 / 14 | 0 / 1 | trim_track |
| Lag at f, AC, deg | 86 to 94 | 89.91 / 89.40 | 89.97 / 89.46 | 88.80 / 91.51 | 90.43 / 90.03 | 91.32 / 90.57 | trim_track |
| Gain at f, dB | ±1.5 | 0.20 / -0.23 | -0.44 / -0.76 | 0.54 / -0.03 | 0.27 / -0.06 | -0.14 / -0.70 | trim_track |
| Magnitude ripple, f/5 to 3f, dB | ≤ 1.5 | 0.15 / 0.27 | 0.28 / 0.45 | 0.06 / 0.53 | 0.11 / 0.30 | 0.33 / 0.32 | trim_track |
| THD at f, 1 µA peak, % | ≤ 1 | 0.48 / 0.48 | 0.58 / 0.60 | 0.42 / 0.44 | 0.29 / 0.29 | 0.90 / 0.85 | trim_track |
| Supply current at the VDD pin, reference included, µA | ≤ 100 at typ | 91.2 / 96.3 | 75.9 / 79.0 | 104.3 / 104.3 | 140.4 / 146.1 | 52.2 / 56.8 | trim_track |
| The same at the trimmed code plus one, µA | ≤ 100 at typ | 96.3 / **101.5** | 78.9 / 82.0 | 112.6 / 112.6 | 146.1 / 151.7 | 56.8 / 61.3 | trim_track |
| DC into the load, µA | ±5 | 0.01 / -0.04 | 3.06 / 3.14 | -3.07 / -3.08 | -1.60 / -1.69 | 0.84 / 0.89 | trim_track |
| Largest step between adjacent codes, deg | ≤ 3 | **3.86** | **3.85** | **3.66** | **3.75** | **3.76** | steps_track |
| Lag with one trim at 27 °C and 1.2 V, held over -40 to 85 °C and 1.08 to 1.32 V, deg | 86 to 94 | 88.49 to 90.56 | 88.81 to 91.63 | 87.94 to 92.21 | | | hold_track |
| Settling after a TRACK edge, codes 0 and 15, µs | ≤ 30 | 16.7 | 17.2 | 15.9 | 17.8 | 15.3 | track_edge |
| Start-up after a 1 µs supply ramp, µs | ≤ 20 | 11.7 | 13.9 | 7.1 | 11.2 | 11.5 | ref_startup |
| Model lag minus netlist lag at code 8, deg | ≤ 2 | 0.92 / 0.60 | 0.98 / 0.59 | 0.89 / 0.59 | 0.95 / 0.67 | 0.88 / 0.57 | model_track |

Bold figures miss their rows, which stand in `signoff/pending`. The supply at the next code misses by 1.5 µA, because each code carries about 5.2 µA at typ in this mode, and the largest step misses by up to 0.86 degree at the bottom of the DAC, where one code moves the current by 1/11. Both follow from the span that the corners need: R C' spreads by a ratio of about 1.5 over them, and gm rises only as I^0.65, so the code has to span about 2.3 in current, which a linear 4-bit DAC with steps under 3 degrees can't give. The trim still lands within half a step, 1.9 degrees, of 90. After a 1 ms ramp the reference has settled before the supply has, and at the end of every start-up transient the VDD pin draws the operating point's current to within 0.2 nA (ref_startup). The reference draws 1.24 µA at typ with TRACK high and under 1 nA with it low (reference bench, `benches/ref.spice`). Its output noise from 10 kHz to 10 MHz is 1.65 nA rms at typ, 0.27 % of its current, of which the kit resistors make 2.1 % of the power and the output PMOS most of the rest (the same bench, run with the typical corner's header).

The start-up kicks the reference once, after power-up or a TRACK edge. If the reference lost its current while TRACK stayed high, for example in a brown-out that does not take the supply down to 0 V, it would restart only at the next TRACK edge or power-up. Toggle TRACK to restart it.

## Phase error before and after trim

The phase error is the lag at f minus 90 degrees, positive for too much lag. Before trim it is taken at mid code (model bench, netlist lag at code 8), and after trim at the trimmed code (trim bench, AC).

| Corner | Before trim, code 8, deg | After trim, deg |
| --- | --- | --- |
| typ | -6.40 / -5.15 | -1.11 / +0.62 |
| slow | -12.31 / -12.11 | -1.22 / -0.20 |
| fast | -3.01 / -0.48 | -0.42 / -0.48 |
| slow_hot | +10.76 / +13.06 | +0.19 / -0.55 |
| fast_cold | -25.69 / -24.83 | +1.72 / -0.97 |

The trim window is centred on the corners rather than on mid code, so fast_cold trims to code 0 or 1 and slow_hot to code 13 or 14. A part would run out of codes only if its lag lay 5.72 degrees below the fast_cold curve (low range, code 0 at 91.72 degrees) or 7.25 degrees above the slow_hot curve (low range, code 15 at 86.75 degrees). The phase sigma below is about 0.3 degree.

![Lag at f against code](lag_code.png)

Lag at f against CODE at the five corners, from the code search of the trim bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

![Magnitude and lag against frequency at the trimmed code](response.png)

Magnitude and lag against frequency at the trimmed code and the five corners, from the AC sweep of the trim bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

## DC current into the load

The standing source carries the quiescent current of the output device from VDD, so the load sees only the difference. At the trimmed code the mean load current lies between -3.23 and +3.12 µA over the corners (trim bench). Over 40 fixed-seed mismatch samples at the slow corner and code 8, it has a mean of 3.90 µA, a sigma of 0.71 µA and a largest value of 5.36 µA (mismatch bench). The project's row of ±5 µA holds the nominal circuit at the trimmed code. A demodulator with a duty-cycle error leaks that error times this DC into its result.

## Mismatch

From 40 fixed-seed mismatch samples at the slow corner (1.08 V, -40 °C), at mid code and before trim, the phase sigma is 0.35 degree at 500 kHz and 0.37 degree at 2 MHz in IREF mode (mismatch bench), and 0.72 and 0.81 degree in the tracking mode (mismatch_track bench), where the offset of the reference's pair adds to it. The specification allows 1.5 degrees. In IREF mode it fell from 0.53 and 0.57 degree with the PMOS mirror unit of 15/3 µm, whose area is 2.25 times the old one, and to 0.30 and 0.31 degree in the run before the tracking mode, when the NMOS reference leg became a series pair of unit devices on each side. The tracking mode's DAC devices change the order in which the samples draw their mismatch, so the same 40 seeds now give 0.35 and 0.37 degree. The difference lies within the spread of a sigma taken from 40 samples. The stretch row of 1 degree holds in IREF mode.

![Lag over the mismatch samples](mismatch.png)

Lag at f and code 8 over the 40 mismatch samples at the slow corner, from the mismatch bench (`signoff sim signoff/linquad.toml trim drift mismatch`).

## Temperature

In IREF mode the pole gm/C' moves with temperature at a fixed code by 0.19 to 0.20 degree per °C, because gm at a constant current falls roughly as 1/T. With the code trimmed at the typical corner and 27 °C (code 6 in both ranges), the lag reaches 76.03 / 76.76 degrees at -40 °C and 99.59 / 102.56 degrees at 85 °C (drift bench). One trim therefore holds 90 ± 4 degrees from 11.9 to 54.2 °C in the low range and from 4.9 to 43.2 °C in the high range, that is from 11.9 to 43.2 °C in both. You must trim again when the die temperature leaves that window, which the controller does on every start.

![Lag against temperature at a fixed code](drift.png)

IREF mode: lag at f against temperature at typ with the code trimmed at 27 °C, from the drift bench (`signoff run signoff/linquad.toml`).

In the tracking mode the core's gm follows 1/R of the reference's resistor, whose temperature coefficient the rhigh segment trims, so the lag hardly moves with temperature. Trimmed once at 27 °C and 1.2 V, it stays within 88.49 to 90.56 degrees at typ, 88.81 to 91.63 at ss with wcs passives and 87.94 to 92.21 at ff with bcs passives, from -40 to 85 °C and from 1.08 to 1.32 V in both ranges (hold_track bench). The supply and the temperature each move it by about 1 degree. The aim of 90 ± 2 degrees holds at typ and ss, and misses by 0.21 degree at ff.

![Lag against temperature at one trim in the tracking mode](hold.png)

Tracking mode: lag at f against temperature with the code trimmed once at 27 °C and 1.2 V, at tt, ss and ff with their passives, from the hold_track bench (`signoff run signoff/linquad.toml`). The band spans 1.08 to 1.32 V.

Choose the tracking mode when the die temperature can move by more than about 30 °C after the power-up trim, as it does when the sensor's driver warms up, or when the chip can't afford a trim on every start. It costs the reference's 1.2 µA of supply, 101.5 µA at the next code at typ against 99.5 µA in IREF mode, and a phase sigma before trim of 0.8 degree against 0.4. Its trim is finer than IREF mode's (steps of up to 3.9 degrees against 6.1), but its window is used from end to end. Choose IREF mode when the chip has a precise 10 µA reference and trims whenever the temperature moves, or when the supply at typ must stay within 100 µA at every code a part may trim to.

## Supply

A code trimmed at a corner's own supply holds the lag within 0.80 degree from 1.08 to 1.32 V at every corner, in both ranges (supply bench, largest at slow in the high range). The DAC's cascode holds IDAC within 0.3 % over that range. The rest comes from the Q source, whose drain sits at V(Q) while its diode sees one VSG, and from M1, whose drain is VDD. Unlike the temperature window, the supply window therefore covers the whole specified range, and a trim at any supply holds at any other.

The supply row of the specification counts the current at the VDD pin: 92.5 µA at typ and code 6, in both ranges (trim bench). The reference current that the macro sinks at IREF, 9.97 µA from the fixture's 10 µA source, also flows through the macro, which makes 102.5 µA in all. A part that lies near a code boundary at the typical corner trims one code higher, so the trim bench also reads the VDD pin by operating point at the trimmed code plus one: 99.5 µA at code 7 in both ranges, against the project's row of 100 µA at typ. About 7 µA follows each code, because nearly all of the supply scales with IDAC: the core's 24 IDAC, the standing source's 18, the split sink's 4, and the two bias legs at IDAC / 2 each. The stretch row of 95 µA, which would leave room for an internal reference, is missed by 4.5 µA. The output's share could not give more: the standing source sets the load DC and MO's ratio the gain and THD margin that the cold corners need (see Distortion).

In the tracking mode the VDD pin carries the internal reference as well, 1.24 µA at typ, and the IREF pin's current no longer matters to the DAC. At typ it draws 91.2 µA in the low range (code 6) and 96.3 µA in the high range (code 7), and 101.5 µA at code 8, which misses the project's row at the next code by 1.5 µA (trim_track bench). Each code carries about 5.2 µA in this mode, because the pedestal leaves only 11 units under the code.

## Distortion

THD is a second harmonic almost entirely, and it goes as the peak input over the branch current, so it is largest where fast_cold trims to the bottom of the DAC. In the high range the source's 2 pF is a tenth of C', against a fortieth in the low range, and it raises the part of the harmonic at Q that lies in quadrature with the fundamental. The damper takes about 20 µS from Q at 2 MHz to lower it. At ff, -40 °C and 1.08 V, the least supply at the fastest and coldest corner, THD at the trimmed code lies within 0.78 to 0.93 % over 40 fixed-seed mismatch samples in both ranges (thd bench, 0.78 to 0.86 % in the high range), against the 1 % limit. The low range at code 0 (11.9 µA) sets the worst figures there, and the damper does not act in the low range. The kit sets the resistor and capacitor corners apart, and the damper's rppd is in the high range's signal path, so `make crossings` also runs the thd bench with 40 samples where they part (`doc/crossings.rst`). At ss transistors, -40 °C and 1.08 V with rppd at wcs and cap_cmim at bcs, where C' is smallest and the high range trims to code 1, the high range distorts 0.86 % nominal and 0.78 to 0.90 % over the samples, against 0.84 % with both at bcs. Once the chain has settled, the resistor's corner moves the high range by about 0.02 percentage point.

## Poles, stability and RANGE edges

The second pole of the chain, with the source's 2 pF taken out, lies at 16.6 f or more (high range, fast corner). It is the output mirror's pole at R. With the source's 2 pF in, the input forms its own pole at 7.0 to 8.6 f in the high range, which the ripple figures include. The damper adds a pole and a zero near 0.2 f in the high range, up to about 10 % apart, whose effect in the band the ripple figures include. The loop of M2, Q, M1 and P has a phase margin of 94.2 degrees or more at codes 0, 8 and 15 in both ranges (stability bench, Tian's method).

After a RANGE edge, V(IIN) and V(Q) settle within 0.5 mV in at most 5.3 µs (range_edge bench). The edge from 1 to 0 is the slow one, because Cu's charge spreads over the whole bank and M1 briefly cuts off. On the edge from 0 to 1 the damper's capacitor, which has followed Q while it was off, discharges into Q through its resistor. The controller ignores the demodulator for 12.8 µs after each edge.

## Trim controller

`linquad_trim` (`rtl/linquad_trim.sv`) runs from a 10 MHz clock.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| clk | in | 1 | 10 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously to clk |
| start | in | 1 | a rising edge starts a trim, also during one |
| range | in | 1 | the macro's RANGE pin, synchronised inside |
| track | in | 1 | the macro's TRACK pin, synchronised inside |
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
| TRACK_BLANK_CYCLES | 400 (40 µs) | answers are ignored after a TRACK edge, while the internal reference starts |
| ANSWER_TIMEOUT_CYCLES | 1000 (100 µs) | a request with no answer is given up and asked again |

The controller acts only on the first answer to its own request, and never compares past code 15 or below code 0. Each of the ten trims of the trim bench, at the five corners in both ranges, took six measurements (`signoff run signoff/linquad.toml`). On the model with a demodulator that averages 16 cycles of f, a trim took 325 µs in the low range and 174 µs in the high range (`doc/calibration.rst`). When a restart or the timeout abandons a request, the controller holds its next request until the owed answer has arrived and been discarded, or for one more timeout. An answer that comes more than about 220 µs after its request is therefore taken for the answer to the retry, which is why the demodulator's latency is bounded. A demodulator that never answers shows as busy staying high.

The controller's testbench (`benches/logic/`, Icarus) returns err late with the old value held until then, sends stray pulses, and covers all corner curves, err all positive and all negative, and a crossing at every code. It also covers TRACK edges before a start, during a trim and after it, with an answer owed, and close to RANGE edges in either order. It has 199 cases and reports no failure in the logic bench. Through the kit's stock OpenROAD flow (`flow/harden.py`) the controller has 382 cells and 5,527 µm² of cell area. At the slow and fast corners with a 5 % derate, its worst setup slack is 77.5 ns and its worst hold slack 0.135 ns, with no routing or antenna violation (`signoff run signoff/linquad.toml`).

## Model

`model/linquad.va` is a Verilog-A model of the whole chain for OpenVAF, with the pin order of the macro. A card describes one mode: the model bench writes it from the block simulations of IREF mode or of the tracking mode, with the DAC's base of 7 or 11 units, and the model reports an error when the TRACK pin disagrees with its card. It solves the nodal equations at P, Q and R with ddt on the internal nodes: M1 and M2 with the conductance gP at P (gmb1, gds1 and the sink) and gQ at Q, C' between Q and P with Cp and Cq, M3 into the output mirror with Cr, and the output as the mirror ratio times the mirror's input current, less the output's DC current. Its parameters come from AC admittances of three block simulations at the same corner, held at the macro's operating point: the extracted core, the extracted bank, and the other blocks with their wire loads. gm and the conductances scale with the DAC current by exponents taken from the same block simulations at codes 0, 8 and 15.

The model's lag differs from the extracted netlist's by 0.38 to 0.95 degree at code 8 (model bench), and by at most 1.23 degrees at any code. In the tracking mode it differs by 0.57 to 0.98 degree at code 8 and by at most 1.10 degrees at any code (model_track bench). The damper sits in the block of the other blocks, so the model takes it as an admittance at f. The coupling through the bias lines (the DAC output and the NMOS reference line), which the model leaves out, was the largest part of the difference when it was last split up, before the damper. The model does not move charge when RANGE switches the capacitor, so RANGE transients are shown on the transistors only.

`make calibration` runs the whole power-up calibration on the model with the controller in Icarus, at every corner and range, and records the result in `doc/calibration.rst`. It was not rerun since the TRACK pin was added, and its bench ties TRACK low. In its last run all 11 runs passed: every trim ended on the code that the Python procedure picks from the model's own curve, with the model's lag at 88.7 to 92.5 degrees. The model's codes equal the netlist's in nine of the ten corner and range cases, and at slow_hot in the low range it trims to code 14 where the netlist trims to 13.

## Area

| Block | Area | Source |
| --- | --- | --- |
| linquad_core | 1,036.8 µm² (83.4 × 12.4 µm) | drawn |
| linquad_capbank | 91,012 µm² (455.7 × 199.7 µm) | drawn |
| DAC, bias, output, drivers | about 13,600 µm² | estimate, 2.5 times their 5,440 µm² of gate area, with the tracking diode and the pedestal |
| Internal reference | about 2,500 µm² | estimate, 2.5 times its 820 µm² of gate and capacitor area and 186 µm² of resistor |
| Damper | about 8,500 µm² | estimate: four MIM units at the bank's drawn density, 455.70 × 199.72 µm over its 44 units or 2,068 µm² a unit, 8,274 µm² in all, and the resistor (0.5 × 90 µm of rppd) and the switch with their heads and wiring, under about 200 µm² |
| linquad_trim | 5,527 µm² of cells, about 13,800 µm² placed | stock flow, at 40 % utilisation |

The analog part of the macro therefore takes about 0.117 mm² (1,037 + 91,012 + 13,600 + 8,500 + 2,500 µm²), most of it the 44 MIM units of the bank and the damper's four, and about 0.130 mm² with the controller placed. The damper's four bare plates would take 5,155 µm², but a drawn unit carries its share of the bank's dummies, spacing and wiring, so until the damper is drawn its estimate takes the bank's drawn density.

![linquad_core](linquad_core.png)

linquad_core as drawn by `make layout`, pictured by `make layout-png`.

![linquad_capbank](linquad_capbank.png)

linquad_capbank as drawn by `make layout`, pictured by `make layout-png`, with its pin area enlarged seven times below it.

## Limitations

THD at fast_cold is 0.91 / 0.81 % against the 1 % limit, and at ff, -40 °C and 1.08 V it reaches 0.93 % over 40 mismatch samples. The low range at code 0 sets both. The aim of 0.8 % is not reached at the cold crossings. The largest code step of about 6 degrees misses the stretch row of 3 degrees, and one trim holds 90 ± 4 degrees only from 11.9 to 43.2 °C, so the controller must trim again when the die temperature leaves that window. The supply with IREF counted is 102.5 µA at typ, above the 100 µA goal. The VDD pin draws 92.5 µA at the trimmed code and 99.5 µA at the next one, so the aim of 95 µA at the next code, which would leave room for an internal reference, is not reached. In the tracking mode the supply at the next code (101.5 µA at typ) and the largest code step (3.9 degrees) miss their rows, the start-up kicks the reference only once after power-up or a TRACK edge, and the reference is a schematic block like the DAC. The figures of the schematic blocks include estimated wire loads only, the damper's area is an estimate until it is drawn, and noise is not characterised.
