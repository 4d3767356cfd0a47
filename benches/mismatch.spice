linquad phase at mid code, one mismatch sample

.include spice/linquad.spice
.include benches/fixture.spice

.control
save i(vload) i(vsrc)

* low range at 500 kHz
alterparam range=0
alterparam code=8
reset
ac lin 1 500k 500k
let phase_low_deg = -180/pi*ph(i(vload)/i(vsrc))
print phase_low_deg

* high range at 2 MHz
alterparam range=1
reset
ac lin 1 2meg 2meg
let phase_high_deg = -180/pi*ph(i(vload)/i(vsrc))
print phase_high_deg

* DC into the load, positive out of IOUT
op
let load_dc_ua = 1e6*i(vload)
print load_dc_ua
.endc

.end
