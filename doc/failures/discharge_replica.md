# Pre-discharge ran past the plateau

One plateau replica, biased at the lightest valley current, set both throttles. On the falling edge the plateau sits lower (at the peak current), so the pre-discharge was still fully on when GH reached it and the node fell in 1.7 ns at 4.0 V and 300 mA.

Fix: a second replica at the equivalent of 0.6 A, above any peak current, throttles the pre-discharge. The fall is 5 to 6 ns at tt.
