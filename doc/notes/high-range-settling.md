# Settling before the measured cycles

The whole-chain transient ramps the supply over 2 us, starts the input at 4 us and used to settle for five cycles before its ten measured cycles. At 500 kHz that is 10 us, but at 2 MHz only 2.5 us, so the high range was measured from 6.5 us on, while the bias lines were still settling from power-up (the DAC current slews the IDAC line's gate capacitance of about 9 pF). The tail read as distortion. At ss, -40 C and 1.08 V with cap_cmim at bcs and rppd at wcs, the high range read 0.988 % THD in the old window and 0.883 % in any window that starts from 11.5 us on, unchanged to four digits up to 41.5 us. At ff in the same crossing it read 0.877 % against 0.854 % settled. The low range read the same in every window (0.9266 % at ff), because its five cycles already cover 10 us.

The same tail had decided two design choices. A half-current NREF leg with all eight decoupling gates read 1.005 % at fast_cold in the high range, and the cure tried first, fewer gates, put the NREF pole-zero pair near f in the low range and raised the ripple at fast to 0.61 dB.

The transient now settles for the whole cycles that cover 20 us, the wait of the trim controller after a code change (10 cycles at 500 kHz, 40 at 2 MHz), before the ten measured cycles. The figures above come from the trim bench's transient decks at ss_split_cold and ff_split_cold, rerun to 41.5 us and 64 us and measured by `linquad/measure.py` in windows that end at the times given.
