# Loop-gain bench out of step with the top netlist

The loop-gain bench has to open the lead from IIN to the gate of M2, so it wires the blocks itself instead of instantiating the top. Its copy of the wire-load estimates kept 0.45 pF of plate capacitance on IIN after the section's plates had moved to the bank's internal node, and it lacked the estimates on the control lines. The phase margin read about 1 degree low.

The bench now carries the same estimates as the top netlist, under a comment that the two lists must stay equal. The margin is 91.1 to 102 degrees over the five corners.
