linquad phase step between adjacent codes in the tracking mode

.include spice/linquad.spice
.include benches/fixture.spice

.control
save i(vload) i(vsrc) v(vdd)
alterparam track = 1

* sweep every code in both ranges, phase at f
* A failed operating point falls back to a transient's start with VDD at 0 V and still gives a lag, so the
* supply is checked before every analysis.
foreach range 0 1
  if $range eq 0
    set fsig = 500k
  else
    set fsig = 2meg
  end
  alterparam range = $range
  set maxstep = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $code
    reset
    op
    if v(vdd) lt 0.5
      echo error: the operating point failed and fell back to VDD at 0 V
      quit 1
    end
    ac lin 1 $fsig $fsig
    let lag = -180/pi*ph(i(vload)/i(vsrc))
    echo steps: range $range code $code lag $&lag
    if $code gt 0
      let step = abs(lag - $prev)
      if step gt $maxstep
        set maxstep = "$&step"
      end
    end
    set prev = "$&lag"
  end
  let max_step_track_deg = $maxstep
  print max_step_track_deg
end
.endc

.end
