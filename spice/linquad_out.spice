* linquad output mirror

.subckt linquad_out VDD VSS R IOUT VP VCAS NB

* mirror input, fed by M3 at R
* The split sink takes most of M3's current, so M3 runs at about 0.46 I with a high gm while MR carries
* only about 0.13 I at a high gm/Id. MO then needs far less standing current for unity gain.
xmr XR R VSS VSS sg13_lv_nmos w=4u l=2u ng=2 $ replica of M2 at k = 1/4
xmrc R VCAS XR VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ two fingers of the output cascode, holds the drain of MR at the level of X
xmb R NB VSS VSS sg13_lv_nmos w=24u l=3u ng=4 $ four fingers of the P sink, 4 IDAC

* output device and cascode
xmo X R VSS VSS sg13_lv_nmos w=52u l=2u ng=26 $ 13 x MR, the two extra fingers return 0.7 dB of the damper's gain in the high range
xmc IOUT VCAS X VSS sg13_lv_nmos w=130u l=0.5u ng=26 $ one finger a finger of MO, wide for a low Vdsat since IOUT leaves about 0.4 V for two devices

* standing source, 18 IDAC
* MO carries 15.9 to 19.5 IDAC over the corners at the trimmed code, so the load sees the signal and a few uA of DC.
xms IOUT VP VDD VDD sg13_lv_pmos w=270u l=3u ng=18 $ 18 PMOS units

.ends linquad_out
