* linquad testbench sources

* defaults, overridden by each deck
.param range=0 track=0 code=8 f_sig=500k i_peak=1u t_ramp=2u t_start=4u ac_in=1 c_src=2p t_edge=1 t_track=1 t_rise=1n
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* supply, ramped in transients
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
vss vss 0 dc 0

* excitation: Norton source of 1 MOhm and 2 pF, sensed by vsrc
iexc 0 nexc dc 0 ac {ac_in} sin(0 {i_peak} {f_sig} {t_start})
vsrc nexc iin dc 0
rsrc iin 0 1meg
csrc iin 0 {c_src}

* demodulator input: 2 kOhm and 1 pF held at 0.4 V, sensed by vload
rload iout nload 2k
cload iout nload 1p
vload nload 0 dc 0.4

* reference current into IREF, from its own source, sensed by viref
iref 0 niref dc 10u pwl(0 0 {t_ramp} 10u)
rref niref 0 10meg
cref niref 0 1p
viref niref iref dc 0

* digital inputs: 1 kOhm drivers that rise with the supply
* RANGE flips at t_edge, which lies beyond every run unless a deck sets it
vrange nrange 0 dc {range*vdd} pwl(0 0 {t_ramp} {range*vdd} {t_edge} {range*vdd} {t_edge+t_rise} {(1-range)*vdd})
rrange nrange range 1k
* TRACK selects the internal reference and flips at t_track, which lies beyond every run unless a deck sets it
vtrack ntrack 0 dc {track*vdd} pwl(0 0 {t_ramp} {track*vdd} {t_track} {track*vdd} {t_track+t_rise} {(1-track)*vdd})
rtrack ntrack track 1k
vcode0 ncode0 0 dc {bit0*vdd} pwl(0 0 {t_ramp} {bit0*vdd})
rcode0 ncode0 code0 1k
vcode1 ncode1 0 dc {bit1*vdd} pwl(0 0 {t_ramp} {bit1*vdd})
rcode1 ncode1 code1 1k
vcode2 ncode2 0 dc {bit2*vdd} pwl(0 0 {t_ramp} {bit2*vdd})
rcode2 ncode2 code2 1k
vcode3 ncode3 0 dc {bit3*vdd} pwl(0 0 {t_ramp} {bit3*vdd})
rcode3 ncode3 code3 1k
