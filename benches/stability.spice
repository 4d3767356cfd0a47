linquad core loop gain by Tian's method

.include spice/linquad_drivers.spice
.include spice/linquad_dac.spice
.include spice/linquad_bias.spice
.include spice/linquad_core.spice
.include spice/linquad_capbank.spice
.include spice/linquad_out.spice

.param range=0 code=8
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}

* one copy of the circuit per injection, so one AC run gives all four probe quantities
.subckt probe_bench vac=0 iac=0
* supply, source, load and controls as in the fixture
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
rsrc iin 0 1meg
csrc iin 0 2p
rload iout nload 2k
cload iout nload 1p
vload nload 0 dc 0.4
iref 0 iref dc 10u
rref iref 0 10meg
cref iref 0 1p
vrange nrange 0 dc {range*vdd}
rrange nrange range 1k
vcode0 ncode0 0 dc {bit0*vdd}
rcode0 ncode0 code0 1k
vcode1 ncode1 0 dc {bit1*vdd}
rcode1 ncode1 code1 1k
vcode2 ncode2 0 dc {bit2*vdd}
rcode2 ncode2 code2 1k
vcode3 ncode3 0 dc {bit3*vdd}
rcode3 ncode3 code3 1k

* the macro's wiring with the lead from IIN to the gate of M2 opened for the probe
xdrv vdd vss range code0 code1 code2 code3 rng rngb c0 c0b c1 c1b c2 c2b c3 c3b linquad_drivers
xdac vdd vss iref c0 c0b c1 c1b c2 c2b c3 c3b idac linquad_dac
xbias vdd vss idac iin q vcas linquad_bias
xcore vdd vss iin q r gate linquad_core
xcap vdd vss iin q rng rngb linquad_capbank
xout vdd vss r iout idac vcas linquad_out
* the same wire-load estimates as the top netlist; keep the two lists equal
cest_iin_plates iin vss 0.1p
cest_iin_route iin vss 50f
cest_q_route q vss 100f
cest_r_route r vss 20f
cest_iout_route iout vss 50f
cest_idac_route idac vss 70f
cest_vcas_route vcas vss 20f
cest_rng_route rng vss 30f
cest_rngb_route rngb vss 30f
cest_c0_route c0 vss 20f
cest_c1_route c1 vss 20f
cest_c2_route c2 vss 20f
cest_c3_route c3 vss 20f

* probe: voltage in series from the gate towards IIN, current into the gate
iprobe 0 gate dc 0 ac {iac}
vprobe gate iin dc 0 ac {vac}
.ends probe_bench

xvolt probe_bench vac=1 iac=0
xcurr probe_bench vac=0 iac=1

.control
save i(v.xvolt.vprobe) v(xvolt.gate) i(v.xcurr.vprobe) v(xcurr.gate)

* loop gain at codes 0, 8 and 15 in both ranges
foreach range 0 1
  alterparam range = $range
  foreach code 0 8 15
    alterparam code = $code
    reset
    ac dec 40 10k 10g
    let iv = i(v.xvolt.vprobe)
    let vv = v(xvolt.gate)
    let ii = i(v.xcurr.vprobe)
    let vi = v(xcurr.gate)
    let loop = -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac unity_hz when loop_db=0 fall=1
    meas ac unity_deg find loop_deg when loop_db=0 fall=1
    let phase_margin_deg = 180 + unity_deg
    echo stability: range $range code $code unity $&unity_hz Hz
    print phase_margin_deg
  end
end
.endc

.end
