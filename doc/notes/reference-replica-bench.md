# Replica bias in the reference bench

The reference bench first biased its replica of M2 with a servo, a B-source that drove the gate from the error of the drain voltage at 0.7 V, with the drain fed by a current-controlled source at 31.5 Iout. At ss, -40 C the operating point then failed every gmin and source stepping and stalled in the transient operating point. At one supply step it converged to a wrong solution with a third of the gm. The servo has no dynamics, so in the transients it also held the time step near 10 ns and a run took more than ten minutes.

The replica's gate is now a plain voltage source. The bench sweeps it, finds the gate voltage at which the replica sinks 31.5 Iout at 0.7 V, sets it, and reads gm from a second operating point. The replica current then matches 31.5 Iout within 0.012 % at every point, which the bench prints as replica_error_pct, and a whole corner runs in a few seconds.

Note that with a save list the noise analysis keeps only the saved vectors, so onoise_total is missing unless `save all` comes first. The integrated noise plot is the current plot after `noise`, and its name counts up with every earlier analysis, so the bench does not call it by name.
