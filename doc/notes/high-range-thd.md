# Second harmonic in the high range

At ff, -40 °C and 1.08 V both ranges trimmed to code 1 (13.1 µA a branch), yet the high range distorted 0.987 % and the low range 0.814 %. The harmonic is second order only (h3 under 0.02 %) and is already present at IIN and Q. Probing the transient of the trim bench and removing one element at a time showed that the section's bottom plate, the off range switch, the extracted Cp and Cq and the M1 to M2 ratio each move the high range by less than 0.04 %, while taking out the source's 2 pF brings it down to 0.79 %. Scaling the source's capacitance by the ratio of C' between the ranges (8.8 pF in the low range, 0.455 pF in the high range) swaps the two figures almost exactly, so the cause is the source's 2 pF, which is a tenth of C' in the high range and a fortieth in the low range. It raises the part of the harmonic at Q that lies in quadrature with the fundamental, and an output stage that copies V(Q) can cancel only the part in phase.

The fix is a damper in its own block (`spice/linquad_damper.spice`): four bank units in series with rppd and an NMOS switch from Q to VSS, switched on in the high range only. With 62 kΩ it took about 16 µS from Q at 2 MHz and cut the quadrature harmonic by about a tenth, and 40 fixed-seed mismatch samples at ff, -40 °C, 1.08 V then lay at 0.79 to 0.94 %, where the supply-rejecting DAC alone had left 3 of 80 values above 1 % (largest 1.006 %). The crossings showed the same lack of margin elsewhere, though: at ss, -40 °C, 1.08 V with bcs passives, where C' is smallest, the high range trims to code 1 above 90 degrees and distorted 1.015 %. The resistor is now 47 kΩ, which brings that crossing to 0.92 %, and MO, MC and the standing source grew by one IDAC of standing current to give back the gain (about 0.8 dB) and keep the load DC centred. The supply at typ rose by 1.8 µA for it. With 47 kΩ the damper's pole and zero near 0.2 f lie up to 10.3 % apart, so the pole fit no longer paired them, and the poles bench now takes the pole nearest f as the main one.

The aim of 0.8 % at the cold, fast, low-supply crossing is not reached: 40 samples there lie at 0.79 to 0.93 %, and the low range at code 0 (11.8 µA), where the damper does not act, sets the worst figure. Other paths were tried and dropped. Moving current from the split sink at R into MR cancels more of the in-phase part (0.75 / 0.91 % with a 2 IDAC split sink) but pushes about 6 µA more DC into the load, and a larger standing source would take the supply at typ over 100 µA. A larger C' or a lower gm/Id in M1 and M2 would lower the harmonic too, but they change the drawn bank or core and raise the current at every corner.
