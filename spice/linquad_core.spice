* linquad all-pass core

.subckt linquad_core VDD VSS P Q R G

* flipped voltage follower
* gm1 = gm2 + gP (gmb1, gds1, sink gds, source 1 uS), so M1 has 12 fingers against 8: 336 uS vs 289 uS at 22.4 uA
xm1 VDD Q P VSS sg13_lv_nmos w=24u l=2u ng=12
* gm/Id 12.9 at 22.4 uA, IC about 2; L = 2 um keeps VT near 0.25 V so V(P) stays below 0.36 V
* gate G is tied to P in the macro and opened only by the loop-gain bench
xm2 Q G VSS VSS sg13_lv_nmos w=16u l=2u ng=8

* output replica of M1, k = 1/4, its source loaded by the mirror diode MR
xm3 VDD Q R VSS sg13_lv_nmos w=6u l=2u ng=3

.ends linquad_core
