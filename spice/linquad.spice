* linquad quadrature phase shifter

* signal chain, with the gate of M2 as the port G so a loop-gain bench can open it
.subckt linquad_chain VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK G

xdrv VDD VSS RANGE TRACK CODE0 CODE1 CODE2 CODE3 RNG RNGB TRK TRKB C0 C0B C1 C1B C2 C2B C3 C3B linquad_drivers
xref VDD VSS TRK TRKB REF linquad_ref
xdac VDD VSS IREF REF TRK TRKB C0 C0B C1 C1B C2 C2B C3 C3B IDAC linquad_dac
xbias VDD VSS IDAC IIN Q VCAS NREF linquad_bias
xcore VDD VSS IIN Q R G linquad_core
xcap VDD VSS IIN Q RNG RNGB linquad_capbank
xout VDD VSS R IOUT IDAC VCAS NREF linquad_out
xdamp VSS Q RNG linquad_damper

* wire loads between the blocks, estimates until the macro is drawn
* The core and the bank are drawn, and their own wiring and plates come from their extraction.
cest_iin_route IIN VSS 50f
cest_q_route Q VSS 100f
cest_r_route R VSS 20f
cest_iout_route IOUT VSS 50f
cest_idac_route IDAC VSS 70f
cest_vcas_route VCAS VSS 20f
cest_nref_route NREF VSS 30f
cest_rng_route RNG VSS 30f
cest_rngb_route RNGB VSS 30f
cest_c0_route C0 VSS 20f
cest_c1_route C1 VSS 20f
cest_c2_route C2 VSS 20f
cest_c3_route C3 VSS 20f
cest_ref_route REF VSS 30f
cest_trk_route TRK VSS 20f
cest_trkb_route TRKB VSS 20f

.ends linquad_chain

.subckt linquad VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK
xchain VDD VSS IIN IOUT IREF RANGE CODE0 CODE1 CODE2 CODE3 TRACK IIN linquad_chain
.ends linquad
