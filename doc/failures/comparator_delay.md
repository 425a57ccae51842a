# Node comparator delay on rising ramps

From a 0.5 V/ns node ramp the new comparator takes 0.93 to 1.16 ns at ss_cold on falling crossings, 1.1 to 1.2 ns for sw_neg on rising ones, and 1.75 to 2.22 ns for above_mid and above_top on rising ones (`comparator_tb`, 3.0 and 5.0 V, both VDD ends), against 0.7 ns. On a rising approach the lower gate of the PMOS pair is the moving one, so the tail has to follow SWDIV at 0.35 V/ns through about 40 fF, which takes 15 of the 20 uA tail current, and the other side turns on late. This is open. A 100 uA tail brings the rising delay to about 1.0 ns in a hand bench, but the 20 uA tail already takes half of the 0.3 mW at 5.0 V, and a capacitor from SWDIV to the tail, which would carry it along, makes falling ramps faster than about 0.66 V/ns at SWDIV trip early, as the lead capacitors did (see "Node comparator fired early on fast ramps").
