# Range switch: conduction gap on the Q side

A CMOS transmission gate between the section and Q, with its bulks on the rails, leaves a gap where neither device conducts. At ss, 1.08 V and -40 C, the NMOS threshold with body effect plus the PMOS threshold exceed the supply near V(Q) = 0.6 V. With 10 um devices the gate measured 7.5 kOhm there, and about 750 um per device was needed for 100 Ohm, which would have put 0.8 to 2.45 pF on Q.

The section's bottom plates now sit on an internal node S, and the range switch is a single NMOS (100 um, 0.13 um, ten fingers) between S and IIN. At the level of IIN (0.23 to 0.43 V) its gate sees at least 0.65 V, although the overdrive left after its threshold is only about 0.2 V at the slow corner. A small CMOS tie holds S at V(Q) in the high range, so the idle section carries no voltage. A first width of 60 um met 100 Ohm only up to V(IIN) = 0.40 V, while the slow corner reaches 0.43 V at code 15, so the switch was widened. The switch bench now sweeps V(IIN) up to 0.45 V and measures 11 to 80 Ohm over the five corners. The switches put under 10 fF on Q.
