* linquad range capacitor bank

.subckt linquad_capbank VDD VSS P Q RNG RNGB

* fixed capacitor Cu, 10 units
xcu1  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu2  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu3  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu4  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu5  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu6  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu7  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu8  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu9  Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching
xcu10 Q P cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit, same as the section for ratio matching

* switched section, 34 units
* The unit count sets the ratio of the two ranges, so add or remove lines here to retune it.
* The section's bottom plates sit on S and the switch at the level of P (0.25 to 0.36 V),
* because a gate at V(Q) would need about 0.75 mm per device to reach 100 Ohm at the slow corner.
xcs1  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs2  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs3  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs4  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs5  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs6  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs7  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs8  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs9  Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs10 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs11 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs12 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs13 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs14 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs15 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs16 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs17 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs18 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs19 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs20 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs21 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs22 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs23 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs24 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs25 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs26 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs27 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs28 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs29 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs30 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs31 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs32 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs33 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit
xcs34 Q S cap_cmim w=35.9u l=35.9u  ; 1.93 pF square unit

* range switch, on for RANGE low
xmsw S RNGB P VSS sg13_lv_nmos w=100u l=0.13u ng=10  ; under 100 Ohm up to V(P) = 0.45 V at ss, 1.08 V, -40 C, 10 um fingers with the shared drain on S

* tie switch, on for RANGE high
* S follows Q, so the idle section holds no voltage and only the junctions on S load Q.
xmtn Q RNG S VSS sg13_lv_nmos w=4u l=0.13u ng=1  ; 28 kOhm worst at ss, -40 C is enough, the tie only sets the DC level of S
xmtp Q RNGB S VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; pairs with xmtn across the gap near V(Q) = 0.6 V, where neither conducts alone

.ends linquad_capbank
