# Node rising by itself at a light valley

With 5.0 V in, 1.8 V out and 200 mA, the inductor's valley current is about 30 mA, and the low side conducts for another 20 ns or so while it is released, so the inductor current crosses zero before the low side opens. The node then rises by itself once GL has fallen. In `signoff sim` of stage_slow at ss_cold (5.0 V, 200 mA, output 1.8 V, schematic) the node rose from 0 to 3.9 V between 82 and 90 ns with GH still tied to AVIN and every high-side enable off, rang back to -0.2 V by 98 ns, and the sequencer then ran the rising edge as usual. nodewave counted 2 rises and 2 falls and one faulty period. The same run on the commit before the enable drivers failed the same way (on level 5.33 V, one faulty period), so the fault is not new.

No locked row runs this point: the output-range rows run 1.8 V out at 3.0 V and 400 mA, and 1.0 V out at 5.0 V and 200 mA. It is open. The rising sequence has to accept a node that commutates on its own, for example by taking a node above `above_low` during the release as the end of the edge and going straight to the tie-up.

A start far from the steady period shows the same weakness. In a clean-clone CI run with a start guess that was later taken out, the slow run at ff_cold, 3.0 V and 200 mA fell back on the transient operating point and started with the inductor 133 mA low, so its first valley was near zero, and that period ended without the low side driven in the low time (one faulty period).
