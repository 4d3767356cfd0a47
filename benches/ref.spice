linquad tracking reference

.include spice/linquad_ref.spice

.param lr=357u

* load the reference with the DAC diode
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vtrk trk 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vtrkb trkb 0 dc 0 pwl(0 0 1 0)
xref vdd 0 trk trkb out linquad_ref lr={lr}
vout out dac 0
xdac dac dac 0 0 sg13_lv_nmos w=6u l=25u ng=6 $ the DAC's tracking diode, 6 units of 1u x 25u

* copy M2 at 0.7 V drain
* Its gate is found by a sweep for 31.5 Iout and then set, because a servo loop around it stalled the operating point at ss, -40 C.
vrep drep 0 0.7
vgrep grep 0 0.35
xrep drep grep 0 0 sg13_lv_nmos w=16u l=2u ng=8

* read Iout as a voltage
hnoise inoise 0 vout 1
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* read the corner temperature
btemp tcorner 0 v=temper

.control
set numdgt=15
save v(tcorner) v(vdd) v(out) v(xref.rs) i(vout) i(vdd) i(vrep)
save @n.xref.xma.nsg13_lv_nmos[ids] @n.xref.xmb.nsg13_lv_nmos[ids] @n.xrep.nsg13_lv_nmos[gm]
save @n.xref.xmb.nsg13_lv_nmos[vds] @n.xref.xmb.nsg13_lv_nmos[vdss] @n.xref.xnb.nsg13_lv_nmos[vds] @n.xref.xnb.nsg13_lv_nmos[vdss]
save @n.xref.xp1.nsg13_lv_pmos[vds] @n.xref.xp1.nsg13_lv_pmos[vdss] @n.xref.xms.nsg13_lv_nmos[ids]
set replica_worst = 0

* check the corner operating point
op
set tc = "$&v(tcorner)"
set vc = "$&v(vdd)"
set iout = "$&i(vout)"
let iout_ua = 1e6*i(vout)
let r_kohm = 1e-3*v(xref.rs)/@n.xref.xmb.nsg13_lv_nmos[ids]
let ibranch_ua = 1e6*@n.xref.xma.nsg13_lv_nmos[ids]
let vout_v = v(out)
let mb_headroom_mv = 1000*(@n.xref.xmb.nsg13_lv_nmos[vds]-@n.xref.xmb.nsg13_lv_nmos[vdss])
let nb_headroom_mv = 1000*(@n.xref.xnb.nsg13_lv_nmos[vds]-@n.xref.xnb.nsg13_lv_nmos[vdss])
let p1_headroom_mv = 1000*(abs(@n.xref.xp1.nsg13_lv_pmos[vds])-abs(@n.xref.xp1.nsg13_lv_pmos[vdss]))
let kick_leak_na = 1e9*@n.xref.xms.nsg13_lv_nmos[ids]
print iout_ua r_kohm ibranch_ua vout_v mb_headroom_mv nb_headroom_mv p1_headroom_mv kick_leak_na

* bias the replica at 31.5 Iout
dc vgrep 0.15 0.65 2m
meas dc vg when i(vrep)=-31.5*$iout
alter vgrep dc = vg
op
let gm_us = 1e6*@n.xrep.nsg13_lv_nmos[gm]
let irep_ua = -1e6*i(vrep)
print gm_us irep_ua

* sweep R through the rppd length
foreach l 320 357 390
  let lrv = $l*1e-6
  alterparam lr = $&lrv
  reset
  op
  let iout_lr{$l}_ua = 1e6*i(vout)
  let r_lr{$l}_kohm = 1e-3*v(xref.rs)/@n.xref.xmb.nsg13_lv_nmos[ids]
  print r_lr{$l}_kohm iout_lr{$l}_ua
end
alterparam lr = 357u

* sweep the supply at the corner temperature
foreach v 1.2 1.08 1.14 1.26 1.32
  alterparam vdd = $v
  reset
  op
  set ip = "$&i(vout)"
  dc vgrep 0.15 0.65 2m
  meas dc vg when i(vrep)=-31.5*$ip
  alter vgrep dc = vg
  op
  let replica = 100*abs(-i(vrep)/(31.5*$ip) - 1)
  if replica > $replica_worst
    set replica_worst = "$&replica"
  end
  if $v = 1.2
    set gm_mid = "$&@n.xrep.nsg13_lv_nmos[gm]"
    set gm_vdd_dev = 0
  end
  let dev = 100*(@n.xrep.nsg13_lv_nmos[gm]/$gm_mid - 1)
  echo vdd $v V, gm $&@n.xrep.nsg13_lv_nmos[gm] S, change $&dev %
  if abs(dev) > abs($gm_vdd_dev)
    set gm_vdd_dev = "$&dev"
  end
end
let gm_vdd_dev_pct = $gm_vdd_dev
print gm_vdd_dev_pct
alterparam vdd = $vc
reset

* sweep the temperature at the corner supply
foreach t 27 -40 -20 0 50 70 85
  option temp=$t
  op
  set ip = "$&i(vout)"
  dc vgrep 0.15 0.65 2m
  meas dc vg when i(vrep)=-31.5*$ip
  alter vgrep dc = vg
  op
  let replica = 100*abs(-i(vrep)/(31.5*$ip) - 1)
  if replica > $replica_worst
    set replica_worst = "$&replica"
  end
  if $t = 27
    set gm_27 = "$&@n.xrep.nsg13_lv_nmos[gm]"
    set gm_temp_dev = 0
  end
  let dev = 100*(@n.xrep.nsg13_lv_nmos[gm]/$gm_27 - 1)
  echo temp $t C, gm $&@n.xrep.nsg13_lv_nmos[gm] S, change $&dev %
  if abs(dev) > abs($gm_temp_dev)
    set gm_temp_dev = "$&dev"
  end
  if $t = -40
    set gm_cold_dev = "$&dev"
  end
  if $t = 85
    set gm_hot_dev = "$&dev"
  end
end
let gm_cold_dev_pct = $gm_cold_dev
let gm_hot_dev_pct = $gm_hot_dev
let gm_temp_dev_pct = $gm_temp_dev
let replica_error_pct = $replica_worst
print gm_cold_dev_pct gm_hot_dev_pct gm_temp_dev_pct replica_error_pct
option temp=$tc

* integrate the output noise
* The kit resistors are r3_cmc devices with body thermal and 1/f noise, and their part is summed here.
save all
noise v(inoise) vnin dec 20 10k 10meg 1
let inoise_na = 1e9*onoise_total
let inoise_rel_ppm = 1e6*onoise_total/$iout
let r1t = "onoise_total_n.xref.xr1.nr1_body thermal noise"
let r1f = "onoise_total_n.xref.xr1.nr1_body 1/f noise"
let r2t = "onoise_total_n.xref.xr2.nr1_body thermal noise"
let r2f = "onoise_total_n.xref.xr2.nr1_body 1/f noise"
let inoise_r_na = 1e9*sqrt(r1t^2+r1f^2+r2t^2+r2f^2)
let inoise_r_share_pct = 100*(r1t^2+r1f^2+r2t^2+r2f^2)/onoise_total^2
let inoise_p3_na = 1e9*"onoise_total_n.xref.xp3.nsg13_lv_pmos_idid"
print inoise_na inoise_rel_ppm inoise_r_na inoise_r_share_pct inoise_p3_na
delete all
save v(vdd) v(xref.a) v(xref.b) v(xref.kick) i(vout) i(vdd)

* ramp VDD with TRK tied
* The start-up's idle current is read from its two supply devices after the transient's last point.
foreach ramp 1e-6 1e-3
  alter @vdd[pwl] = [ 0 0 $ramp $vc ]
  alter @vtrk[pwl] = [ 0 0 $ramp $vc ]
  alter @vtrkb[pwl] = [ 0 0 1 0 ]
  if $ramp = 1e-6
    tran 20n 100u 0 50n
  else
    tran 1u 1.5m 0 1u
  end
  let n = length(time)-1
  let final = i(vout)[n]
  let k = n
  while k > 0 & abs(i(vout)[k]/final-1) <= 0.01
    let k = k-1
  end
  let settle_us = 1e6*time[k+1]
  let idle_na = 1e9*(abs(@n.xref.xp4.nsg13_lv_pmos[ids])+abs(@n.xref.xsu1.nsg13_lv_pmos[ids]))
  let idd_ua = -1e6*i(vdd)[n]
  let iout_final_ua = 1e6*final
  let kick_gate_mv = 1000*v(xref.kick)[n]
  if $ramp = 1e-6
    let ramp_1us_settle_us = settle_us
    let startup_idle_na = idle_na
    let idd_tran_ua = idd_ua
    let ramp_1us_iout_ua = iout_final_ua
    print ramp_1us_settle_us startup_idle_na kick_gate_mv idd_tran_ua ramp_1us_iout_ua
  else
    let ramp_1ms_settle_us = settle_us
    let ramp_1ms_idle_na = idle_na
    let ramp_1ms_iout_ua = iout_final_ua
    print ramp_1ms_settle_us ramp_1ms_idle_na ramp_1ms_iout_ua
  end
end

* enable with the supply up
alter @vdd[pwl] = [ 0 $vc 1 $vc ]
alter @vtrk[pwl] = [ 0 0 20u 0 20.001u $vc ]
alter @vtrkb[pwl] = [ 0 $vc 20u $vc 20.001u 0 ]
tran 20n 120u 0 50n
meas tran idd_off_a find i(vdd) at=19u
meas tran iout_off_a find i(vout) at=19u
meas tran pgate_off_v find v(xref.b) at=19u
meas tran ngate_off_v find v(xref.a) at=19u
let idd_off_na = -1e9*idd_off_a
let iout_off_na = 1e9*iout_off_a
let pgate_off_mv = 1000*($vc - pgate_off_v)
let ngate_off_mv = 1000*ngate_off_v
print idd_off_na iout_off_na pgate_off_mv ngate_off_mv
let n = length(time)-1
let final = i(vout)[n]
let k = n
while k > 0 & abs(i(vout)[k]/final-1) <= 0.01
  let k = k-1
end
let enable_settle_us = 1e6*time[k+1]-20
print enable_settle_us

* disable while running
alter @vtrk[pwl] = [ 0 $vc 10u $vc 10.001u 0 ]
alter @vtrkb[pwl] = [ 0 0 10u 0 10.001u $vc ]
tran 20n 60u 0 50n
meas tran idd_on_a find i(vdd) at=9u
meas tran idd_disabled_a find i(vdd) at=59u
meas tran iout_disabled_a find i(vout) at=59u
let idd_on_ua = -1e6*idd_on_a
let idd_disabled_na = -1e9*idd_disabled_a
let iout_disabled_na = 1e9*iout_disabled_a
print idd_on_ua idd_disabled_na iout_disabled_na
.endc

.end
