# Loop-gain bench out of step with the top netlist

The loop-gain bench has to open the lead from IIN to the gate of M2, so it used to wire the blocks itself instead of instantiating the top. Its copy of the wire-load estimates kept 0.45 pF of plate capacitance on IIN after the section's plates had moved to the bank's internal node, and it lacked the estimates on the control lines. The phase margin read about 1 degree low.

The top netlist now holds the blocks and wire loads in a chain subcircuit with the gate of M2 as a port G, and the macro ties G to IIN. The bench instantiates the same chain with the testbench's own sources, so the two can no longer drift apart. It runs Tian's two injections one after the other and combines the two AC results. The first version of that bench left the excitation source's AC magnitude at 1, which added a second stimulus and gave a loop gain near +1 at every frequency, so the bench now sets it to 0 before the injections.
