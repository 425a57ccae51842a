# Sampling switch: ringing at ss_cold and charge at ff_cold

With a standard-Vt transmission gate the loop rang for 100 ns at ss_cold, 3.0 V and VDD 1.62 V (`valley_sense_tb`, 315 to 190 mA step), because both halves are nearly off with the held gate near 0.9 V. A low-Vt gate of W 2 fixed that but opened with a step of up to -6.5 uA at ff_cold, and -3.8 uA (about -13%) at 67 mA.

Fix: low-Vt halves of W 3 with half-size dummies on the held side, and a 0.4 pF hold capacitor. The step on opening is now -0.7 to -0.04 uA over the corners and crossings.
