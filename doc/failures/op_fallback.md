# Operating point reached only through the transient fallback

In CI some stage runs at ff_cold and ss_cold found no DC operating point and ngspice fell back on its transient one, which runs 10 us with the supplies already up. The stage holds many circuits with two stable states (the cross-coupled level shifters, the comparators with hysteresis, the valley sense's hold), and from all nodes at zero the Newton iteration, gmin stepping and source stepping do not settle on either state at those corners. With the fourth comparator and the valley sense added, the DC solution failed at more of them.

A transient operating point with the supplies ramped over 100 ns (`optran` in the stage decks' control block) gives every latch the state it has at power-up, where the level shifters' power-up capacitors set it. Used alone it made some runs far slower. With the sequencer co-simulated, ngspice repeats the analog operating point whenever an event-driven node changes after it (analog and event alternation), and every repeat was a whole 300 ns transient. At ff_cold and at 5.0 V the runs went through 15 to 30 of them and took 13 to 20 minutes each. Switching the alternation off alone left the transient's result in place, and the transient cannot set the inductor's start current (the bench's kick source fades 20 ps into it), so those runs started 100 to 170 mA off.

The stage decks now try the DC solution first (Newton, then gmin and source stepping) and only then the ramped transient (`optran 1 1 1 1n 300n 100n`), and the alternation is switched off (`noopalter` in the simulator options), so each run solves its operating point once. The sequencer's view settles in the first nanoseconds of the transient, 50 ns before the measured period. In `signoff sim` runs of stage_slow at tt (5.0 V, 200 mA), ss_cold (5.0 V, 400 mA) and ff_cold (3.0 V, 200 mA) the stage reached DC, with the inductor current exact. At ff_cold, 3.0 V and 200 mA with the output set to 1.0 and 1.8 V, DC failed and the ramped transient was used. Those runs started with defined latches but with the inductor current 125 to 170 mA off, and they still switched without a fault.

In the sign-off run on the schematic, 7 of the 80 stage runs still needed the ramped transient: fast mode at ff_cold (3.0 V 200 mA, 3.0 and 5.0 V 400 mA) and at ss_cold 5.0 V 400 mA, slow mode at ff_cold 3.0 V 400 mA, and two output-range runs at ff_cold. Their inductors started 105 to 333 mA low, so their edge figures come from a period that is not yet steady. This is open. A start current that the transient keeps (a kick held for the whole ramp, or a DC solution that converges at ff_cold) is needed.
