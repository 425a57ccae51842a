# Level shifter too slow driving the switch gates directly

Driving the 20 um switch gates straight from the latch gave a 1.32 ns rise at ss_cold with AVIN at 5.0 V and VDD at 1.62 V, against the 1.0 ns budget. The weak latch PMOS had to charge the whole load.

Fix: AVIN-domain output inverters. The latch now sees only their gates. Worst delay is 0.91 ns (ss_hot, 3.0 V) in `level_shifter_tb`.
