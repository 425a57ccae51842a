# Valley sense loop limited by its own input pair

The first cut rang and then oscillated in `valley_sense_tb` at tt and 3.0 V, with IVAL swinging between 4 and 410 uA in the sample window. The common-gate pair (W 40, L 6 at 5 uA) is sized for offset, so its transit time put a pole near 20 MHz, and X moved the pair's gate through Cgs because that gate node only had the 1/gm of the diode behind it.

Fix: 10 uA per side with L 4, a 2.5 pF bypass from ng to PGND, a 2 kohm source degeneration under the held device to even out the loop gain over the load range, and a low-Vt sampling switch (see the hold note). The loop now crosses over at 16 to 43 MHz with 58 to 82 degrees of phase margin over the corners and crossings (AC with the loop broken at the sampling switch).
