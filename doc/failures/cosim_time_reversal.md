# Co-simulated sequencer stepped back in time

With the d_cosim output delay at 1 ps, ngspice truncated its step only a third of that delay ahead of the Icarus time and printed "time reversal" 2 to 16 times a run, which voids the run.

Fix: d_cosim delay 100 ps, with the input bridges 100 ps shorter so that the logic delay is still the corner's `tlogic_ns`.
