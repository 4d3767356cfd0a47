linquad operating point at the ends of the code range

.include spice/linquad.spice
.include benches/fixture.spice

.control
save v(xdut.q) v(iin) v(iout)
save @n.xdut.xcore.xm1.nsg13_lv_nmos[gm] @n.xdut.xcore.xm1.nsg13_lv_nmos[gmb]
save @n.xdut.xbias.xmp1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmp1.nsg13_lv_nmos[vdss]

* codes 0 and 15 bound the currents
foreach code 0 15
  alterparam code = $code
  reset
  op
  echo op: code $code V(Q) $&v(xdut.q) V(P) $&v(iin)
  let gmb1_ratio = @n.xdut.xcore.xm1.nsg13_lv_nmos[gmb]/@n.xdut.xcore.xm1.nsg13_lv_nmos[gm]
  let sink_headroom_mv = 1000*(@n.xdut.xbias.xmp1.nsg13_lv_nmos[vds]-@n.xdut.xbias.xmp1.nsg13_lv_nmos[vdss])
  let iout_v = v(iout)
  print gmb1_ratio sink_headroom_mv iout_v
end
.endc

.end
