# Drift of the tracking reference

The first reference was a plain beta multiplier with the PMOS mirror at L = 6 um, no cascodes, and 7 % of the resistance in rhigh, which cancels the 170 ppm/K of rppd so that R itself is flat. Its replica gm still moved by +4.1 % at -40 C and -3.3 % at 85 C (tt, res_typ), and by 5.3 % between 1.08 and 1.32 V. The supply shift came from the drain of MB, which sat one PMOS VSG below VDD while the drain of MA stays at one VGS. Channel-length modulation of MB at L = 2 um, amplified by the loop, moved the current by 8.5 %. The same drain voltage follows the PMOS VSG over temperature and added to the temperature drift.

A diode-connected cascode on top of MA now biases a cascode on MB, so the drain of MB sits near V(A) without another branch. The gm R product of the pair still falls with temperature at the inversion level of M2, so R must fall with temperature as well. The rhigh segment does that, and its share of R is set by the pair's size.

The present pair (MA 3 x 24 um, MB four of those) runs its branches at 0.31 uA, and the PMOS mirror (6 x 18 um) gives the output leg twice that. With the rhigh length at 0.04 times the rppd length (17 % of R), the replica gm stays within -0.87 % and +0.38 % of its 27 C value over -40 to 85 C at tt, ss and ff with their resistor corners. Over 1.08 to 1.32 V it moves by at most 0.38 %. With a 1.5 x 12 um pair, the earlier 23 % segment left gm 1.1 % low at -40 C.

MB keeps at least 32 mV beyond its saturation voltage (fast), and its cascode and P1 keep at least 149 mV and 275 mV at the five corners. The figures come from benches/ref.spice.

The pair and the mirror also set the spread of Iout. Over 40 fixed-seed mismatch samples at typ, Iout has a sigma of 1.38 %, against 6.3 % with the earlier 0.5 x 2 um pair and the same harness. Each accounts for about half of the variance, so you must grow both if you need less.
