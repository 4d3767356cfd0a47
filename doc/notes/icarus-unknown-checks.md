# Unknown-output checks in Icarus

In Icarus 13, $isunknown on a concatenation returned 1 with every bit known, so the first bench run reported an unknown output at every clock edge. The benches test the reduction XOR of the outputs against 1'bx instead, which is X exactly when a bit is X or Z.

A conditional operator that chooses between two string literals is padded to the longer one, so "ok" printed as "  ok". The verdict goes through a string variable.
