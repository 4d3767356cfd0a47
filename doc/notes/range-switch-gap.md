# Range switch: conduction gap on the Q side

A CMOS transmission gate between the section and Q, with its bulks on the rails, leaves a gap where neither device conducts. At ss, 1.08 V and -40 C, the NMOS threshold with body effect plus the PMOS threshold exceed the supply near V(Q) = 0.6 V. With 10 um devices the gate measured 7.5 kOhm there, and about 750 um per device was needed for 100 Ohm, which would have put 0.8 to 2.45 pF on Q.

The section's bottom plates now sit on an internal node S, and the range switch is a single NMOS (60 um, 0.13 um, 10 um fingers) between S and IIN. At the level of IIN (0.25 to 0.36 V) it has at least 0.7 V of gate drive. A small CMOS tie holds S at V(Q) in the high range, so the idle section carries no voltage. The switch bench measures 15 to 74 Ohm over the five corners, and the switches put under 10 fF on Q.
