linquad phase at mid code in the tracking mode, one mismatch sample

.include spice/linquad.spice
.include benches/fixture.spice

.control
save i(vload) i(vsrc) v(vdd)
alterparam track=1
alterparam code=8

* low range at 500 kHz
* Every analysis follows an operating point that must hold the supply, because a failed one falls back to a
* transient's start with VDD at 0 V and still gives a lag.
alterparam range=0
reset
op
if v(vdd) lt 0.5
  echo error: the operating point failed and fell back to VDD at 0 V
  quit 1
end
ac lin 1 500k 500k
let phase_low_track_deg = -180/pi*ph(i(vload)/i(vsrc))
print phase_low_track_deg

* high range at 2 MHz
alterparam range=1
reset
op
if v(vdd) lt 0.5
  echo error: the operating point failed and fell back to VDD at 0 V
  quit 1
end
ac lin 1 2meg 2meg
let phase_high_track_deg = -180/pi*ph(i(vload)/i(vsrc))
print phase_high_track_deg
.endc

.end
