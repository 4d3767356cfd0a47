# Span of the tracking mode

The plan put a pedestal of about 24 units under the binary DAC for a current span of 1.6, from R and C' at about ±20 %. The first tracking DAC had a pedestal of 9 units, so IDAC = Iu (16 + CODE) and a span of 31 / 16 = 1.94, with a 9-unit diode on the reference. The trim bench then needed code -1 at fast_cold and code 17 to 19 at slow_hot (units for 90 degrees from 15.3 at fast_cold to 34.8 at slow_hot, against 16 to 31), and slow_hot read 94.03 degrees at code 15 in the high range. The largest step was 2.74 degrees.

The plan's span left out that gm rises only as I^0.65 in M2's moderate inversion. R C' moves by 0.81 to 1.21 over the corners, so the current must move by about 1.21 / 0.81 raised to 1 / 0.65, 1.86, and the transistors add about 5 % of gm either way, which brings it to about 2.2. A pedestal of 4 units (span 26 / 11 = 2.36) with a 6-unit diode now covers the corners, from codes 0 / 1 at fast_cold to 13 / 14 at slow and slow_hot. At the bottom one code then moves the current by 1/11 and the lag by up to 3.86 degrees, against the 3-degree row. A linear 4-bit DAC whose first step stays under 3 degrees spans at most about 2.05, so the row stays open until the DAC's steps grow with the code or the reference's resistor tracks C'.

The figures come from `signoff sim signoff/linquad.toml trim_track` at the five corners for each pedestal.
