# Icarus ahead of ngspice in the calibration bench

The first calibration runs printed "Error: time reversal in Icarus Shim VPI" and "XSPICE time is behind vtime" about 40 times per run, each at a clock edge where the controller or the detector changed an output (a new code, meas_req, the clear and sample lines). d_cosim runs Icarus up to the end of each analog step and can't roll it back. An output that Icarus makes more than the d_cosim delay (1 ns by default) before the end of the step forces ngspice to cut the step, and the shorter step sometimes ended before Icarus' own time, so Icarus saw its next inputs late.

The controller's d_cosim model now has a delay of 10 ns and every analog step is held to 5 ns, half the delay, so an output can never land far enough before the end of a step to force a cut. No such message has appeared since. The driver still searches each log for these messages and fails the run if it finds one.

The digital nets of the bench must not reuse the fixture's node names either. Digital outputs named code0 to code3, and then dac_bridge outputs named ncode0 to ncode3, clashed with the analog nodes of the fixture's own code drivers and left the operating point singular. The bench uses trim0 to trim3 and drive0 to drive3.
