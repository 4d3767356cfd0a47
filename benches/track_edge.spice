linquad settling after a TRACK edge

.include spice/linquad.spice
.include benches/fixture.spice

.control
save v(iin) v(xdut.xchain.q)

* flip TRACK at 10 us with no excitation, both edges, lowest and highest code, low range
* Settled means V(IIN) and V(Q) stay within 0.5 mV of their level at 70 us, as after a RANGE edge. The rising
* edge starts the reference from zero current.
foreach code 0 15
  foreach start 0 1
    alterparam code = $code
    alterparam track = $start
    alterparam i_peak = 0
    alterparam t_track = 10u
    reset
    tran 20n 70u 0 50n
    let dp = abs(v(iin) - v(iin)[length(v(iin)) - 1])
    let dq = abs(v(xdut.xchain.q) - v(xdut.xchain.q)[length(v(xdut.xchain.q)) - 1])
    meas tran last_p when dp=0.5m cross=last from=10u
    meas tran last_q when dq=0.5m cross=last from=10u
    let settle_p = (last_p - 10u) * 1e6
    let settle_q = (last_q - 10u) * 1e6
    echo track_edge: code $code from track $start, V(IIN) settles in $&settle_p us, V(Q) in $&settle_q us
    if settle_p gt settle_q
      let track_settle_us = settle_p
    else
      let track_settle_us = settle_q
    end
    print track_settle_us
  end
end
.endc

.end
