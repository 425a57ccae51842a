# Lift-off corner and load dependence

The node leaves the diode level the moment the PMOS current reaches the inductor current, and from then on its slope is the gate current over Cgd. Whatever gate current flows at that moment becomes a slope step. At tt, 4.0 V and 300 mA the phase-1 normal current (7 units, 1.1 mA) gives a step of about 0.3 V/ns, far above the few tens of mV/ns that each corner may take in the spectral budget.

The plateau replica that throttles the pre-charge runs as a diode at a small drain voltage. At lift-off the switch has 4.7 V across it, and channel-length modulation lowers its plateau by about 0.3 V, so the replica current was cut to the equivalent of 0.03 A. The plateau still moves about 0.3 V between 200 and 400 mA, so no fixed replica both stops the pre-charge just before lift-off and lets a small current finish the approach. Measured in `stage_slow` at tt, the rise is 2.3 ns at 5.0 V and 200 mA (the pre-charge runs into lift-off) and 10.2 ns at 3.0 V and 400 mA (a long approach).

This is open. A plateau replica biased from the inductor current, sensed in a matched unit of the low side before each rising edge, is the planned fix.
