# Segment slews slower than their RC

The slew of each segment was set by its resistor and capacitor alone. The kit buffer that drives the enable has about 1 kohm of output resistance against 1 to 1.5 pF, so the cascode gates ramped with about 4 ns instead of 2.5 ns and the pre-charge was still rising at lift-off.

Fix: the slew resistors were shortened so that the buffer is part of the time constant (about 2.8 ns for the normal segments, 2 ns for the pre segments).
