linquad reference start-up from a supply ramp

.include spice/linquad.spice
.include benches/fixture.spice

.control
save i(vdd)

* take the idle current of the operating point at mid code in the tracking mode
alterparam track = 1
alterparam code = 8
alterparam i_peak = 0
reset
op
let idle_op_ua = -1e6*i(vdd)
echo ref_startup: operating point draws $&idle_op_ua uA
set idle_op = "$&idle_op_ua"

* ramp the supply with TRACK high, over 1 us and over 1 ms
* Settled means the VDD pin current stays within 1 % of its level at the end, which nearly all scales with the
* reference's current.
foreach ramp 1u 1m
  alterparam t_ramp = $ramp
  reset
  let stop = $ramp + 60u
  set t_end = "$&stop"
  tran 20n $t_end 0 100n
  let t_end = $t_end
  let supply = i(vdd)
  let error = abs(supply/supply[length(supply) - 1] - 1)
  meas tran last_out when error=0.01 cross=last
  let ref_settle_us = (last_out - $ramp) * 1e6
  if ref_settle_us lt 0
    let ref_settle_us = 0
  end
  let t_idle = t_end - 5u
  meas tran idle avg i(vdd) from=$&t_idle to=$&t_end
  let idle_ua = -1e6*idle
  let idle_shift_ua = abs(idle_ua - $idle_op)
  echo ref_startup: ramp $ramp, supply settles $&ref_settle_us us after the ramp, idle $&idle_ua uA
  print ref_settle_us idle_ua idle_shift_ua
end
.endc

.end
