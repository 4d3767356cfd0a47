* linquad bias block

.subckt linquad_bias VDD VSS IDAC P Q VCAS

* PMOS unit diode, its gate line leaves on IDAC for the output's standing source
xmpd IDAC IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3 $ gm/Id 16 at code 7 for a low Vdsat, 10u fingers stay inside the model's width range

* Q source, four PMOS units
* 240 um^2 in total, VSD - Vdsat of -20 to +53 mV at V(Q) = 0.93 V on the 1.08 V supply
xmq1 Q IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xmq2 Q IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xmq3 Q IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3
xmq4 Q IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3

* NMOS reference leg
xmpn NREF IDAC VDD VDD sg13_lv_pmos w=30u l=2u ng=3 $ one more PMOS unit
xmnd NREF NREF VSS VSS sg13_lv_nmos w=12u l=3u ng=2 $ VGS near V(P) so the sink copies it at a similar drain voltage

* P sink, four NMOS units
* 144 um^2 in total, gm/Id 12 to 25, V(P) - Vdsat at least 70 mV at V(P) = 0.25 V
xmp1 P NREF VSS VSS sg13_lv_nmos w=12u l=3u ng=2
xmp2 P NREF VSS VSS sg13_lv_nmos w=12u l=3u ng=2
xmp3 P NREF VSS VSS sg13_lv_nmos w=12u l=3u ng=2
xmp4 P NREF VSS VSS sg13_lv_nmos w=12u l=3u ng=2

* cascode gate bias
xmpc VCAS IDAC VDD VDD sg13_lv_pmos w=10u l=2u ng=1 $ one finger of the PMOS unit, Idac/3
xmnc VCAS VCAS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 $ moderate inversion, so VCAS follows the code more gently and X clears the Vdsat of MO at code 0

.ends linquad_bias
