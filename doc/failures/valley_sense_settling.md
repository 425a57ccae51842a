# Valley sense settling past 40 ns at the slow corners

After a 315 to 67 mA or 315 to 190 mA step the held current took 42 to 47 ns to settle within 1% plus 0.25 uA at ss_hot and ss_cold (`valley_sense_tb`). The X clamp let go about 10 ns after SAMPLE rose, and the second stage, reset on itself while holding, stayed tied to its reset level for two gate delays after the sampling switch closed, which kicked the held gate.

Fix: the clamp lets go in 1 to 4 ns, the reset is NOR(SAMPLE, sd) so that it opens as SAMPLE rises, and the Miller capacitor went from 162 to 128 fF with 6.5 kohm in series. The worst case is now 35 ns nominal and 37 ns over 20 mismatch samples, both at ff, 125 C, VDD 1.62 V and 5.0 V, which leaves little margin.
