# Held device cut off at light load

At 67 mA the held sink carried nothing and IVAL sat at the bias return alone, because the common-gate device pushed 29 uA of bias into the sense unit while the sense current was only 28 uA. The bias had been raised to 20 uA for speed, and the return was a separate NBIAS copy with a different length, 1.6 uA off the real bias.

Fix: 10 uA of bias, and a return copied from the same PMOS line as the common-gate load through a 1:1 NMOS mirror under the cascode. The held device now keeps at least 18 uA at 67 mA, and the return tracks the bias within 0.1 uA (one sigma).
