# Own checks of LU.b and the wide-metal spacing

The kit's KLayout deck (`run_drc.py` with the latchup, metal1 and metaln tables) passed two test layouts that break the rules. An N+ strip whose near end is 1 um from a substrate tie and whose far end is 31 um away was accepted, because its LU.b only flags N+ areas that lie wholly outside the 20 um zone around the ties. Two 0.5 um Metal2 lines 0.23 um apart were accepted as well, while a 0.5 um line beside a 0.2 um line at the same spacing was flagged by M2.e. `layout/kit_rules.py` therefore measures the distance from the farthest point of each N+ area and pairs every wide line with its neighbours on its own.

Three traps were met while writing it:

- KLayout's separation check between a metal layer and its own wide part drops the pair when both lines are wide, because the neighbour's coincident edges shield it. The check runs unshielded, and each pair of edges is counted once.
- `Region.minkowski_sum` with a circle of about 500 vertices took about 1 s a call, and 18 s for one ring tie. The ties are split into convex pieces, and each piece is summed with the circle as the convex hull of the vertex sums, which brought the run to 0.5 s.
- `db.DTrans(x, y)` with two numbers is read as a rotation code and a mirror flag, not as a shift. Place instances with `db.DTrans(db.DVector(x, y))`.
