# Parameter name shared with the fixture

The calibration bench first named the edge time of its reset and start sources t_edge. When the fixture gained its own t_edge, the time at which it flips RANGE, the calibration deck's t_edge of 1 ns flipped RANGE to the other range at the start of every run. The controller then trimmed a chain in the wrong range, and at fast_cold every answer of the detector was the same whatever the code (58.0 degrees in the low range, 121.75 degrees in the high range), far from the model's AC lag.

The bench's edge time is now t_logic_edge. The run with a RANGE edge during the search uses the fixture's t_edge on purpose, and the driver fails any fixed-range run in which the controller sees a RANGE edge after start.
