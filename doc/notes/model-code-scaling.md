# Model parameters away from mid code

The first model took one exponent for every conductance from a fit over codes 0, 8 and 15, and kept the capacitances of code 8. It met the model row at code 8, but away from it the error grew to 2.35 degrees at slow, code 0, high range. With the model's own parameters taken at code 0 the error there was 0.55 degree, so the scaling was at fault, not the equations.

Two things caused it. The source at Q scales with an exponent of 0.8 to 1.8, against about 0.63 for every other conductance, because its gate line couples Q back into it and its real part depends on the frequency. The capacitances seen at P, Q and R also move by 15 to 30 % between codes 0 and 8, as the gate capacitances follow the bias and the bias lines load the nodes. The model now scales gm and the other conductances by exponents below and above code 8, the source at Q by its own pair, and Cp, Cq and Cr by exponents of their own, all from the block simulations at codes 0, 8 and 15. The model bench compares every code (0.11 to 1.22 degrees over the corners).

Two smaller faults were met on the way. A card that averaged the two ranges' conductances put the high range 1.29 degrees off at typ, against 0.74 with its own values, because the real parts at P and Q depend on the frequency. Each range now takes its values at its own f. Scaling gm by the current into IREF made the operating point fail with a time step too small, because pow() of the negative current ratio seen while IREF passes near 0 V is not real. A floor of 1 % of the ratio keeps it real.
