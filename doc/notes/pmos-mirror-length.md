# Length of the PMOS mirrors

With the DAC cascoded, the lag at a held code still moved by 1.05 degrees between 1.08 and 1.32 V at slow (code 5, high range), above the 1-degree row. A run with the blocks on separate supplies showed where it came from. Raising the supply of the bias block alone moved the lag by 0.53 degree, because the Q source sees VDD less V(Q) while its diode sees one VSG, and at L = 2 um its current rose by 2.4 % against 0.3 % for IDAC. Raising the drains of M1 alone moved it by 0.22 degree (0.37 at fast_cold), which the drawn core keeps.

The first try made every PMOS mirror unit two 10 um fingers of 4 um. The shift fell to 0.73 degree, but the gate capacitance of the IDAC line grew fourfold to about 18 pF. At power-up the DAC current, about 1 uA at fast_cold, slews that line, so V(Q) was still 0.3 V at 4 us and settling through the measured cycles of the high range, which read as 1.14 % THD. The unit is now one 15 um finger of 3 um. The line carries 2.25 times its old gate, the high range at fast_cold is settled before the measured cycles (0.95 % THD against 0.94 % at L = 2 um), and the shift is at most 0.88 degree (supply bench at slow, high range, in `signoff run signoff/linquad.toml`).
