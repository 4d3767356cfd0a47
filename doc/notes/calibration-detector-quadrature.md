# Quadrature of the detector's first cut

The first phase detector correlated the load current with the source current and with the source current differentiated by a 1 pF capacitor. The numerical derivative that Gear integration gives a capacitor carries a phase error that grows with the step. At 100 steps a cycle (typ, high range) the answers at codes 4 and 7 were 37 and -5 LSB where the model's AC lag (99.10 and 88.57 degrees) rounds to 36 and -6, so the detector was about 0.15 to 0.18 degree off.

The detector now demodulates both currents against a sine and a cosine at f, made by behavioural sources from the simulator's time, and takes the lag as the difference of the two angles. Only integrals of smooth products remain. At 400 steps a cycle the readings lie within 0.13 degree of the AC lag at every corner, which is the rounding to a 0.25 degree LSB.

The first cut of the new detector also had the sign of the cross term reversed, so every answer saturated at -128 or 127. A phasor taken as the sine sum plus j times the cosine sum carries the phase of the signal, and the lag is minus the angle of the load phasor times the conjugate of the source phasor.
