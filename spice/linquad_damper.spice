* linquad high-range damper

.subckt linquad_damper VSS Q RNG

* series RC from Q to VSS, switched in by RNG
* The source's 2 pF at IIN is a tenth of C' in the high range and a fortieth in the low range. It raises the part of
* the second harmonic at Q that lies in quadrature with the fundamental, which no output stage that copies V(Q) can
* cancel. The damper takes about 20 uS from Q at 2 MHz and cuts that harmonic by a tenth or more for about 0.8 dB of gain.
* It stays off in the low range, where its corner would fall next to the main pole and split it.
xcd1 Q QD cap_cmim w=35.9u l=35.9u $ four bank units, RC near 0.36 us, so the damper stays mostly resistive at 2 MHz
xcd2 Q QD cap_cmim w=35.9u l=35.9u
xcd3 Q QD cap_cmim w=35.9u l=35.9u
xcd4 Q QD cap_cmim w=35.9u l=35.9u
xrd QD QS VSS rppd w=0.5u l=90u $ 47 kOhm, sized for THD at ss, -40 C and bcs passives, where the high range trims to code 1 above 90 degrees
xsd QS RNG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ under 2 kOhm when on, with its source on VSS for the full gate drive

.ends linquad_damper
