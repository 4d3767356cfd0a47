# DAC cells against their diode

Before the cascode, the DAC cells saw VDD less one PMOS VSG (0.62 to 0.90 V), while the reference diode sits at V(IREF) (0.26 to 0.41 V). Even at L = 25 um that drain difference made each cell carry 6 to 8 % more than 10 uA / 78, and the excess moved with the supply. With the cascode the cells sit within 40 mV of V(IREF) and carry the nominal unit, so the same 78-finger diode would have dropped every branch current by about 7 % and pushed slow_hot onto code 15. The diode now has 72 fingers (0.139 uA a unit), which puts the trimmed codes back where they were (6 at typ, 13 or 14 at slow_hot, 0 or 1 at fast_cold).
