linquad drawn core and bank, lag of Q at f over the trim currents

.param range=0 ibias=11.2u

* supply and range controls
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vrng rng 0 dc {range*vdd}
vrngb rngb 0 dc {(1-range)*vdd}

* ideal bias, equal currents at Q and P
* M3 is a quarter of M1, so R carries a quarter of the branch current as the mirror diode would.
isrc vdd q dc {ibias}
isnk iin vss dc {ibias}
irep r vss dc {ibias/4}

* excitation through 1 MOhm and 2 pF, sensed by vsrc
iexc 0 nexc dc 0 ac 1
vsrc nexc iin dc 0
rsrc iin 0 1meg
csrc iin 0 2p

xcore vdd vss iin q r iin linquad_core
xcap vdd vss iin q rng rngb linquad_capbank

.control
set noaskquit

* the DAC's currents, 1.6 uA x (7 + code), the code nearest 90 degrees in each range
foreach range 0 1
  alterparam range = $range
  let freq = 500e3 + 1.5e6 * $range
  set freq = "$&freq"
  set best_error = 1e9
  set best_lag = 0
  set best_code = -1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let current = 1.6e-6 * (7 + $code)
    set current = "$&current"
    alterparam ibias = $current
    reset
    ac lin 1 $freq $freq
    * V(Q) falls as the input current rises, so the lag is taken on -V(Q)
    let lag = -180 / pi * ph(-v(q) / i(vsrc))
    let error = abs(lag - 90)
    echo "range $range code $code bias $current A lag $&lag deg"
    if error < $best_error
      set best_error = "$&error"
      set best_lag = "$&lag"
      set best_code = $code
    end
  end
  echo "code = $best_code"
  echo "phase_lag_deg = $best_lag"
end
.endc

.end
