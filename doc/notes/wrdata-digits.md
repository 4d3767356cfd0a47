# Transient records written with too few digits

ngspice's wrdata writes 8 significant digits by default. Near a source breakpoint two time points can then be written as the same time, and the measurement rejects the record because time does not increase. The trim bench sets numdgt to 15 before it writes any record.
