* linquad output mirror

.subckt linquad_out VDD VSS R IOUT VP VCAS

* mirror diode, replica of M2 at k = 1/4, fed by M3
xmr R R VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* output device, 11 times MR: M3 into MR gives about 0.37 of the core current per k, so 11 x 1/4 brings the gain to about 0 dB
xmo X R VSS VSS sg13_lv_nmos w=44u l=2u ng=22

* low-voltage cascode, gm/Id near 20 so its VGS is about 0.33 V and X sits near 0.22 V with VCAS at 0.55 V
xmc IOUT VCAS X VSS sg13_lv_nmos w=40u l=0.5u ng=8

* standing source, five copies of the bias PMOS unit (1.25 I), so the load carries only the rest of the MO current
* and IOUT stays above 0.3 V at code 15
xms1 IOUT VP VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xms2 IOUT VP VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xms3 IOUT VP VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xms4 IOUT VP VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xms5 IOUT VP VDD VDD sg13_lv_pmos w=30u l=2u ng=3

.ends linquad_out
