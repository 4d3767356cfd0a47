linquad phase step between adjacent codes

.include spice/linquad.spice
.include benches/fixture.spice

.control
save i(vload) i(vsrc)

* sweep every code in both ranges, phase at f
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
  let max_step_deg = $maxstep
  print max_step_deg
end
.endc

.end
