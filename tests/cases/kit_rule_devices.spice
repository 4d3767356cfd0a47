* Netlist of the devices layout, in the form of an extracted cell
.subckt devices VDD VSS A B G
X0 A G VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 B G VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 A B cap_cmim l=5u w=5u
X4 A B cap_cmim l=5u w=5u
Cw0 A B 1.2e-16
Cw1 G VSS 3.4e-17
.ends devices
