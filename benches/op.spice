linquad operating point at the ends of the code range

.include spice/linquad.spice
.include benches/fixture.spice

.control
save v(xdut.xchain.q) v(iin) v(iout)
save @n.xdut.xchain.xbias.xmp1.nsg13_lv_nmos[vds] @n.xdut.xchain.xbias.xmp1.nsg13_lv_nmos[vdss]
save @n.xdut.xchain.xout.xmo.nsg13_lv_nmos[vds] @n.xdut.xchain.xout.xmo.nsg13_lv_nmos[vdss]
save @n.xdut.xchain.xout.xmc.nsg13_lv_nmos[vds] @n.xdut.xchain.xout.xmc.nsg13_lv_nmos[vdss]

* codes 0 and 15 bound the currents
foreach code 0 15
  alterparam code = $code
  reset
  op
  echo op: code $code V(Q) $&v(xdut.xchain.q) V(P) $&v(iin)
  let sink_headroom_mv = 1000*(@n.xdut.xchain.xbias.xmp1.nsg13_lv_nmos[vds]-@n.xdut.xchain.xbias.xmp1.nsg13_lv_nmos[vdss])
  let iout_v = v(iout)
  let mo_headroom_mv = 1000*(@n.xdut.xchain.xout.xmo.nsg13_lv_nmos[vds]-@n.xdut.xchain.xout.xmo.nsg13_lv_nmos[vdss])
  let cascode_headroom_mv = 1000*(@n.xdut.xchain.xout.xmc.nsg13_lv_nmos[vds]-@n.xdut.xchain.xout.xmc.nsg13_lv_nmos[vdss])
  print sink_headroom_mv iout_v mo_headroom_mv cascode_headroom_mv
end
.endc

.end
