# Finger width of the SG13G2 low-voltage devices

The kit's models change the threshold with finger width in both directions. A single PMOS finger of 60 um showed a threshold of 0.52 V instead of 0.36 V, and an NMOS split into 5 um fingers had 108 Ohm of on-resistance where one finger of the same total width gave 61 Ohm.

Wide devices are therefore drawn in fingers of about 10 um (the bias PMOS unit is one finger of 10 um, the range switch 100 um in ten fingers), and mirrors keep the same finger width on both sides. The DAC's reference diodes are three fingers of 1 um each, the width of a cell unit, and the P sink, its reference diode and the split sink at R all use 6 um fingers.
