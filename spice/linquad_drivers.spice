* linquad switch drivers

.subckt linquad_drivers VDD VSS RANGE TRACK CODE0 CODE1 CODE2 CODE3 RNG RNGB TRK TRKB C0 C0B C1 C1B C2 C2B C3 C3B

* range, complement then true
xrbn RNGB RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; twice minimum for the 0.1 pF of the range switch gate, edges near 0.4 ns
xrbp RNGB RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  ; twice the NMOS for a balanced edge
xrtn RNG RNGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, the tie gate is 6 fF
xrtp RNG RNGB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

* mode, complement then true
xtbn TRKB TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, a pass gate and the reference's enable
xtbp TRKB TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xttn TRK TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum
xttp TRK TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

* code bit 0
xc0bn C0B CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, DAC switch gates of a few fF
xc0bp C0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xc0n C0 C0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum
xc0p C0 C0B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

* code bit 1
xc1bn C1B CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, DAC switch gates of a few fF
xc1bp C1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xc1n C1 C1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum
xc1p C1 C1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

* code bit 2
xc2bn C2B CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, DAC switch gates of a few fF
xc2bp C2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xc2n C2 C2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum
xc2p C2 C2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

* code bit 3
xc3bn C3B CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum, DAC switch gates of a few fF
xc3bp C3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xc3n C3 C3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; near minimum
xc3p C3 C3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS

.ends linquad_drivers
