linquad settling after a RANGE edge

.include spice/linquad.spice
.include benches/fixture.spice

.control
save v(iin) v(xdut.xchain.q)

* flip RANGE at 10 us with no excitation, both edges, lowest and highest code
* Settled means V(IIN) and V(Q) stay within 0.5 mV of their level at 40 us, a sixth of the swing
* that a 1 uA peak input makes at Q.
foreach code 0 15
  foreach start 1 0
    alterparam code = $code
    alterparam range = $start
    alterparam i_peak = 0
    alterparam t_edge = 10u
    reset
    tran 10n 40u 0 20n
    let dp = abs(v(iin) - v(iin)[length(v(iin)) - 1])
    let dq = abs(v(xdut.xchain.q) - v(xdut.xchain.q)[length(v(xdut.xchain.q)) - 1])
    meas tran last_p when dp=0.5m cross=last from=10u
    meas tran last_q when dq=0.5m cross=last from=10u
    let settle_p = (last_p - 10u) * 1e6
    let settle_q = (last_q - 10u) * 1e6
    echo range_edge: code $code from range $start, V(IIN) settles in $&settle_p us, V(Q) in $&settle_q us
    if settle_p gt settle_q
      let range_settle_us = settle_p
    else
      let range_settle_us = settle_q
    end
    print range_settle_us
  end
end
.endc

.end
