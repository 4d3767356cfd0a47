linquad core loop gain by Tian's method

.include spice/linquad.spice
.include benches/sources.spice
.param vac=0 iac=0

* the chain with the lead from IIN to the gate of M2 opened for the probe
xdut vdd vss iin iout iref range code0 code1 code2 code3 track gate linquad_chain
vprobe gate iin dc 0 ac {vac}
iprobe 0 gate dc 0 ac {iac}

.control
save i(vprobe) v(gate)

* silence the excitation, the probe is the only AC source
alterparam ac_in = 0

* loop gain at codes 0, 8 and 15 in both ranges
foreach range 0 1
  alterparam range = $range
  foreach code 0 8 15
    alterparam code = $code

    * inject voltage, then current
    alterparam vac = 1
    alterparam iac = 0
    reset
    ac dec 40 10k 10g
    set volt_plot = $curplot
    alterparam vac = 0
    alterparam iac = 1
    reset
    ac dec 40 10k 10g
    set curr_plot = $curplot

    * combine the two runs
    let iv = {$volt_plot}.i(vprobe)
    let vv = {$volt_plot}.v(gate)
    let ii = i(vprobe)
    let vi = v(gate)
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
