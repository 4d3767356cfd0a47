# Operating points on a dead supply

With the first reference, the macro's operating point in the tracking mode failed at the slow corner at some codes and not at others: dynamic gmin, true gmin and source stepping all failed. ngspice then went on from the operating point of a transient at time 0, where the ramped supply of the fixture is still at 0 V, wrote "Transient op finished successfully" and ran the AC from there. The lag of the dead circuit reads 83.2 degrees, so the deck benches took it as a figure. The phase sigma of four samples read 0.003 degree, and the one-trim and start-up rows read the dead circuit at their cold points.

The cause was the start-up's weak pull-up, 42 nA against a sink on V(A), which gmin stepping cannot hold. The reference now detects its own current and turns its kick off with it (`doc/notes/reference-start-up.md`), and the operating point converges at every code and corner. The benches no longer trust a converged-looking run. `linquad/ngspice.py` fails a run whose deck holds an op, ac or dc analysis when the log says that source stepping failed, and the tracking decks check V(VDD) after every operating point and stop with an error. The tracking mode's decks are kept apart from IREF mode's, so that a failure in one mode can't void the rows of the other.
