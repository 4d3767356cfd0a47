* linquad bias block

.subckt linquad_bias VDD VSS IDAC P Q VCAS NREF

* PMOS reference diode, its gate line leaves on IDAC for the output's standing source
xmpd IDAC IDAC VDD VDD sg13_lv_pmos w=15u l=3u ng=1 $ one 15 um finger of 3 um, the unit of every PMOS mirror

* Q source, twelve units, I = 12 IDAC
* L = 3 um cuts the output conductance of L = 2 um by a fifth at the same Vdsat (gds/Id 0.112 against 0.140 per volt at slow). The Q source has no room for a cascode,
* and at 2 um its current rose by 2.4 % from 1.08 to 1.32 V at slow, against a DAC current held within 0.3 %.
* 540 um^2 in total
xmq1 Q IDAC VDD VDD sg13_lv_pmos w=45u l=3u ng=3
xmq2 Q IDAC VDD VDD sg13_lv_pmos w=45u l=3u ng=3
xmq3 Q IDAC VDD VDD sg13_lv_pmos w=45u l=3u ng=3
xmq4 Q IDAC VDD VDD sg13_lv_pmos w=45u l=3u ng=3

* NMOS reference leg, IDAC / 2
* Both sides are series stacks of two unit devices, which act as one device of twice the length, so the leg draws
* half of IDAC while the diode keeps the sink's current density. With 6 um fingers the stack put 2.3 % more current
* into the P sink at typ and 4.8 % at slow than the one-finger diode did, so its fingers are 6.1 um.
xmpn1 NPN IDAC VDD VDD sg13_lv_pmos w=15u l=3u ng=1 $ two PMOS units in series, 0.503 IDAC at typ
xmpn2 NREF IDAC NPN VDD sg13_lv_pmos w=15u l=3u ng=1
xmnd1 NREF NREF NND VSS sg13_lv_nmos w=6.1u l=3u ng=1 $ two sink fingers in series, VGS near V(P) so the sink copies it at a similar drain voltage
xmnd2 NND NREF VSS VSS sg13_lv_nmos w=6.1u l=3u ng=1 $ P sink over Q source 1.064 at typ and 1.043 to 1.105 over the corners, 1.056 to 1.080 with one finger

* P sink, twelve fingers of 6 um, I = 12 IDAC
* 216 um^2 in total, gm/Id 12 to 25, V(P) - Vdsat at least 70 mV at V(P) = 0.25 V
xmp1 P NREF VSS VSS sg13_lv_nmos w=18u l=3u ng=3
xmp2 P NREF VSS VSS sg13_lv_nmos w=18u l=3u ng=3
xmp3 P NREF VSS VSS sg13_lv_nmos w=18u l=3u ng=3
xmp4 P NREF VSS VSS sg13_lv_nmos w=18u l=3u ng=3

* NREF decoupling, eight NMOS gates of 10u x 10u, about 6 pF at V(NREF)
* The P sink and the split sink couple the signal at P and R into NREF through their gate-drain overlap,
* and the stacked diode leaves NREF at about 50 kOhm. Without the gates this made a pole-zero pair near
* 1.5 f in the high range that moved the lag by 0.5 degree at slow_hot.
xcn1 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn2 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn3 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn4 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn5 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn6 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn7 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1
xcn8 VSS NREF VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* cascode gate bias, IDAC / 2
* Both sides are series stacks of two of the one-unit leg's devices, so V(VCAS) moves by under 1 mV
xmpc1 NPC IDAC VDD VDD sg13_lv_pmos w=15u l=3u ng=1 $ two PMOS units in series, 0.501 IDAC at typ
xmpc2 VCAS IDAC NPC VDD sg13_lv_pmos w=15u l=3u ng=1
xmnc1 VCAS VCAS NNC VSS sg13_lv_nmos w=0.54u l=2u ng=1 $ balances the headroom of MO at code 0 against that of its cascode at code 15
xmnc2 NNC VCAS VSS VSS sg13_lv_nmos w=0.54u l=2u ng=1

.ends linquad_bias
