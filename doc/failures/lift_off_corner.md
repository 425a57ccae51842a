# Lift-off corner and load dependence

The node leaves the diode level the moment the PMOS current reaches the inductor current, and from then on its slope is the gate current over Cgd. Whatever gate current flows at that moment becomes a slope step, and a slope step puts a 1/f² line into the spectrum. The spectral budget leaves each corner of the edge a few tens of mV/ns. At 4.0 V the phase-1 normal current (8 units, 1.3 mA) alone gives a step of about 0.35 V/ns, so the slow-mode margin stays near 0 to 4 dB at tt instead of 10 dB.

We first ran the plateau replica as a diode at the equivalent of 0.1 A. At lift-off the switch has about 5 V across it, and channel-length modulation lowers its plateau by about 0.3 V against the diode, so the pre-charge was still on at lift-off and the rise took 3 ns at 4.0 V and 300 mA. We then moved the replica down to just above threshold (5 uA in 1/600 of the switch), because at 5.0 V a light valley current already flows at 1.0 V of gate drive. The pre-charge now stops before lift-off at 3.0 to 5.0 V, but a further problem showed: the throttle gate was kicked down by GH through the throttle's own Cgs, so the pre-charge ran on. A 3.2 pF MIM on each throttle gate holds it.

The plateau still moves about 0.4 V between the lightest and heaviest valley current, so the normal segment finishes a short approach at light load and a long one at heavy load. Measured in `stage_slow` at tt (schematic, `signoff sim`), the slow rise is 2.5 ns at 5.0 V and 200 mA and 8.9 ns at 3.0 V and 400 mA, against 4.2 to 7.8 ns. At light load and 5.0 V the pre-charge and the normal step at lift-off still carry most of the edge.

A plateau replica biased from the inductor current, sensed in a matched unit of the low side before each rising edge, was the fix proposed here.

The approach now ends on the switch current. valley_sense holds 1/2400 of the valley current while the low side is tied on, and the fine approach compares a copy of it with a 1/1500 sense of the switch current, so it stops near 60% of the valley current at every load. In the sign-off run of 2026-12-20 (schematic) the slow rise at tt spans 3.8 to 4.9 ns over 3.0 to 5.0 V and 200 to 400 mA, and 4.0 to 4.9 ns over the five mismatch samples. The shape and spectrum rows are still missed, see "Gaussian edge: three attempts at the shape and spectrum rows".
