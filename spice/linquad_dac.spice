* linquad current DAC

.subckt linquad_dac VDD VSS IREF REF TRK TRKB C0 C0B C1 C1B C2 C2B C3 C3B IDAC

* Cells are switched in series with their drain, so an off cell draws nothing and
* C0B to C3B are left unconnected. No current is dumped into VDD.

* reference diode, 72 unit fingers, so each cell unit carries 10 uA / 72 = 0.139 uA
* The unit is 1u x 25u (25 um^2 for matching). Three fingers a device keep the finger width of the cells,
* and the low unit current keeps the bias legs that the DAC feeds small.
xref01 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref02 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref03 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref04 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref05 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref06 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref07 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref08 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref09 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref10 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref11 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref12 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref13 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref14 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref15 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref16 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref17 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref18 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref19 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref20 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref21 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref22 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref23 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3
xref24 IREF IREF VSS VSS sg13_lv_nmos w=3u l=25u ng=3

* tracking diode, 6 cell units fed by the internal reference
* In IREF mode the reference is off and this diode sits at VSS.
xtd01 REF REF VSS VSS sg13_lv_nmos w=3u l=25u ng=3 $ two devices of three units keep the IREF diode's finger width
xtd02 REF REF VSS VSS sg13_lv_nmos w=3u l=25u ng=3

* gate line of the cells, from IREF or from the reference
* The line carries no DC current, so a near-minimum pass device is enough.
xsgi BIAS TRKB IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ on in IREF mode
xsgt BIAS TRK REF VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ on in tracking mode

* base cell, 7 units always on
* The base switch is tied on so that every unit sees the same drain drop.
xbase_1 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_2 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_3 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_4 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_5 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_6 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbase_7 base BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_base SUM VDD base_mid VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 $ 0.5u per unit keeps the drop equal in every cell
xsl_base base_mid VDD base VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 $ stacked minimum-length pair cuts off-cell leakage to 0.2 nA per unit at fast

* pedestal, 4 units in tracking mode only
* With gm following 1/R, the code has to span the spread of R C' and what the transistors add to it, a current
* ratio of about 2.3 over the five corners, so the pedestal leaves (11 + 15) / 11.
xped_1 ped BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xped_2 ped BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xped_3 ped BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xped_4 ped BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_ped SUM TRK ped_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.5u per unit, as in every cell
xsl_ped ped_mid TRK ped VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bit 0, 1 unit
xbit0_1 bit0 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_bit0 SUM C0 bit0_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsl_bit0 bit0_mid C0 bit0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bit 1, 2 units
xbit1_1 bit1 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit1_2 bit1 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_bit1 SUM C1 bit1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsl_bit1 bit1_mid C1 bit1 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* bit 2, 4 units
xbit2_1 bit2 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit2_2 bit2 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit2_3 bit2 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit2_4 bit2 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_bit2 SUM C2 bit2_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1
xsl_bit2 bit2_mid C2 bit2 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* bit 3, 8 units
xbit3_1 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_2 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_3 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_4 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_5 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_6 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_7 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbit3_8 bit3 BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xsw_bit3 SUM C3 bit3_mid VSS sg13_lv_nmos w=4u l=0.13u ng=1
xsl_bit3 bit3_mid C3 bit3 VSS sg13_lv_nmos w=4u l=0.13u ng=1

* output cascode
* It holds the cell drains at SUM, within about 60 mV of V(IREF) over the codes, so the cells copy the diode at its
* own drain voltage and IDAC no longer follows VDD. Without it the cells saw VDD less one PMOS VSG, and IDAC
* moved by 3 % between 1.08 and 1.32 V.
xcas IDAC VCN SUM VSS sg13_lv_nmos w=4u l=1u ng=1 $ weak inversion at 1 to 3 uA, Vdsat near 0.1 V so it fits under the PMOS diode at 1.08 V

* cascode gate, two cell units turned round into a stacked diode
* The bias comes from the cells' gate line alone, so the DAC has no zero-current state.
xbn1 PB BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbn2 PB BIAS VSS VSS sg13_lv_nmos w=1u l=25u ng=1
xbp PB PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xbq VCN PB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xbc VCN VCN MID VSS sg13_lv_nmos w=1u l=2u ng=1 $ current density of xcas near mid code, so V(SUM) sits near V(MID)
xbd1 MID MID VSS VSS sg13_lv_nmos w=1u l=25u ng=1 $ two cell units at two units of current, so V(MID) equals V(BIAS)
xbd2 MID MID VSS VSS sg13_lv_nmos w=1u l=25u ng=1

.ends linquad_dac
