# Held gate undefined at power-up

With SAMPLE low the held gate has no DC path, and the bench's operating point put IVAL anywhere from 9 uA (ss_hot) to 162 uA (ff_cold) before the first sample. At cold corners every leakage is in the fA range, so the operating point only reflects ngspice's gmin.

Fix: an off low-Vt device across the held gate and its source outleaks the sampling switch at hot corners, at a droop cost of about 0.2% in 200 ns at 125 C. In a 1 us supply ramp with SAMPLE low, simulated at the four corners, the hold capacitor starts empty, and IVAL stays at the bias return, 8 to 10 uA, at every corner.
