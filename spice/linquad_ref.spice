* linquad tracking reference

.subckt linquad_ref VDD VSS TRK TRKB OUT params: lr=357u

* set gm by the NMOS pair
* MA carries about the current per square of M2 (2.5 against 2.7 uA at typ), so a fixed ratio carries gm = const / R to M2.
* The pair offset sets most of Iout's spread, so MA is 3 x 24 um. That runs the branches at 0.31 uA.
xma A A VSS VSS sg13_lv_nmos w=3u l=24u ng=1
xmb BN A RS VSS sg13_lv_nmos w=12u l=24u ng=4 $ four fingers of MA, K = 4

* cascode the pair
* The diode XNA on top of MA puts the gate of XNB one VGS above A, so the drain of MB sits near V(A) like the drain of MA.
xna X X A VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 $ wider than XNB, which moves headroom from MB to XNB at ss, 1.08 V, 85 C
xnb B X BN VSS sg13_lv_nmos w=1u l=0.5u ng=1

* mirror the branches 1 : 1 : 2
* The mirror's mismatch is the other half of Iout's spread, and its gate area on B sets the enable time.
* At 6 x 18 um the two are balanced (432 um2 on B).
xp1 X B VDD VDD sg13_lv_pmos w=6u l=18u ng=1
xp2 B B VDD VDD sg13_lv_pmos w=6u l=18u ng=1
xp3 OUT B VDD VDD sg13_lv_pmos w=12u l=18u ng=2 $ two branch currents, 0.62 uA at typ into the DAC's 6-unit diode

* degenerate MB
* The pair's own gm R falls with temperature, so R must fall with it. The rhigh segment (-2300 ppm/K) is 17 % of R.
xr1 RS RT VSS rppd w=0.5u l={lr} $ the single knob, R = 228 kOhm at typ
xr2 RT VSS VSS rhigh w=0.5u l={lr*0.04} $ scales with xr1, so R keeps its TC

* detect the reference current
* XP4 copies the branch current onto DET against XSK, which only sinks while the kick is on. Once DET is high,
* nothing fights in the running state. XCD holds DET low while VDD ramps, because the drain of XP4 couples it up.
xp4 DET B VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xsk DET KICK VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 $ about 4 uA while kicking, so DET flips only at a high branch current
xcd DET VSS cap_cmim w=5u l=5u

* kick the PMOS gates
xsu1 SM TRKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ enable switch
xip KICK DET SM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xin KICK DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xms B KICK MS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ stacked, so the off kick leaks only 2.2 nA into B at ff, 85 C
xms2 MS KICK VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* park the gates with TRK low
* BN is then left between two off devices. It is a drain node only and drives no gate.
xdp B TRK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ parks the PMOS gates at VDD, so OUT sources nothing
xdn A TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xdx X TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the cascode gate would otherwise hang on XNA's leakage
xdd DET TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ rearms the kick for the next TRK edge
xdk KICK TRKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends linquad_ref
