# Start-up of the tracking reference

The reference is started by a kick device (XMS, stacked with XMS2) that pulls the PMOS gates on B towards VSS. A CMOS inverter drives its gate from the detector node DET. XP4 copies the branch current onto DET, and XSK, whose gate is the kick signal, sinks current from DET only while the kick is on. When the branch current has risen far enough for XP4 to beat XSK (about 4 uA), DET rises, the kick turns off and XSK turns off with it. In the running state DET sits at VDD, KICK at VSS, and no device fights another. The start-up then draws only leakage, 0.06 nA at typ and 4.9 nA at fast.

| Node | Reference off | Running |
| --- | --- | --- |
| DET | VSS | VDD |
| KICK | VDD | VSS |
| B | pulled down by XMS | VDD less one PMOS VSG |

The earlier start-up held its gate node low with an NMOS on V(A) against a 42 nA pull-up. At ss, 1.08 V, -40 C the operating point of the whole macro in tracking mode then failed every gmin and source stepping at some codes, because the weak pull-up could not hold its node while gmin was large. The present circuit has no weak node in the running state, and the trim_track bench converges at every code in both ranges.

XSK is kept short (0.15 x 5 um) on purpose. With a 20 um XSK, the operating point at the start of the slow corner's transient failed every stepping method, although the plain operating point at the same code converged.

## Supply ramps

The drain of XP4 couples DET up while VDD rises. Without XCD (a 5 x 5 um MIM capacitor to VSS), DET reached 0.6 V during a 1 us ramp at slow, the inverter never raised KICK, and the reference stayed off. Keep XCD next to DET.

## TRK edges

With TRK low, XDD holds DET at VSS and XDK holds KICK at VSS, and XSU1 cuts the inverter from VDD, so nothing draws current. A rising TRK edge therefore always finds the detector rearmed and kicks the reference.

Note that the kick latches off. If the reference were to lose its current while TRK stays high, DET would stay high and the reference would not restart until the next TRK edge or power-up.

## Results

The figures below come from benches/ref.spice at each corner.

| Corner | Iout (uA) | VDD current (uA) | Settled after 1 us ramp (us) | Enable after TRK edge (us) | Off current (nA) |
| --- | --- | --- | --- | --- | --- |
| typ | 0.619 | 1.24 | 11.2 | 12.0 | 0.26 |
| slow | 0.370 | 0.74 | 13.3 | 13.1 | 0.003 |
| slow_hot | 0.689 | 1.38 | 10.7 | 12.1 | 0.76 |
| fast | 0.990 | 1.98 | 6.8 | 10.7 | 10.3 |
| fast_cold | 0.535 | 1.07 | 11.2 | 11.7 | 0.09 |

Every 1 ms ramp settles before the ramp ends. Settling is to 1 % of the final Iout.
