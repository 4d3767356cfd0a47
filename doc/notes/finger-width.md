# Finger width of the SG13G2 low-voltage devices

The kit's models change the threshold with finger width in both directions. A single PMOS finger of 60 um showed a threshold of 0.52 V instead of 0.36 V, and an NMOS split into 5 um fingers had 108 Ohm of on-resistance where one finger of the same total width gave 61 Ohm.

Wide devices are therefore drawn in fingers of 10 um (the bias PMOS unit is 30 um in three fingers, the range switch 60 um in six), and mirrors keep the same finger width on both sides.
