# Operating point reached only through the transient fallback

Each stage run starts from one DC operating point with the sequencer in reset, both switches off and the node at the low-side diode. There the bench's kick source sets the inductor current and `.ic` holds the output at its set level. If that solution fails, the stage decks fall back on a transient operating point with the supplies ramped over 100 ns (`optran 1 1 1 1n 300n 100n` in their control blocks). The fallback gives every latch its power-up state, but it keeps neither the inductor current (the kick fades 20 ps into it) nor the output level, so such a run starts well off its steady period.

Used alone, the ramped transient made some runs far slower. With the sequencer co-simulated, ngspice repeats the analog operating point whenever an event-driven node changes after it, and every repeat was a whole 300 ns transient, so runs at ff_cold and 5.0 V took 13 to 20 minutes. The decks therefore try the DC solution first (Newton, then gmin and source stepping), and the alternation is switched off (`noopalter` in the simulator options), so each run solves its operating point once.

## Cause

In the sign-off run on the schematic, 7 of the 80 stage runs still needed the fallback: fast mode at ff_cold (3.0 V 200 mA, 3.0 and 5.0 V 400 mA) and at ss_cold 5.0 V 400 mA, slow mode at ff_cold 3.0 V 400 mA, and the two output-range runs at ff_cold (3.0 V 400 mA at 1.8 V, 5.0 V 200 mA at 1.0 V). Their inductors started 105 to 333 mA low and their outputs near 0 V, so their edge figures came from a period that was not yet steady.

We reran the operating point of those decks by hand with each method on its own. None of the circuits has two states at this point: with VDD up every level shifter input is driven, and every comparator input sits hundreds of millivolts from its trip, so the solution is unique. The methods just do not reach it from all nodes at zero:

- Newton's method falls into a limit cycle on the logic-low nets. The comparator outputs `above_low` and `above_mid`, the triode detector's output and the input inverter of the tie-down level shifter jump between -1.5 to -1.7 V and about +0.43 V on alternate iterations. Each is held low by a short NMOS with only gates on the net. Meanwhile the input bias loop does not settle, and nodes of the valley sense amplifier and of the comparators' first stages reach tens or hundreds of volts.
- Gmin stepping gets close and then stops on the same logic-low nets, a comparator's second stage and the valley sense's held gate and sink. The held gate has no DC path but junction leakage, so its level moves as gmin is removed and turns the held sink on. In a converged solution at ff_cold it sits at 0.85 V, set by the simulator's junction conductances alone (see "Held gate undefined at power-up").

Which runs fail is close to chance. Setting only the eight comparator and detector outputs, which already sat at their final levels, turned one failing run into a passing one and one passing run into a failing one. The same decks run without the start-up file that `signoff sim` writes (`ngbehavior=hsa` and others) failed at other loads.

## Fix

The stage testbench body now gives Newton a start near the reset state, with `.nodeset` on the nets below. Every run of `stage_slow`, `stage_fast`, `stage_neg_high`, `stage_neg_low`, the demo decks and `core_edges` includes it. The core's ports (`above_top`, IVAL, IHS) are set from outside. Inside the core, the extraction names its nets differently (rep_high becomes `xseg_rep_high`), so the decks themselves set three nets of the rep_high replica chain (rep_high, tgh, rbias): `stage_core_start.inc` for the schematic and `core_edges.sp` for the extraction. They were added when the cascodes under the replica sinks sent 6 of the 10 stage runs at ff_cold, and 2 of the 4 extracted runs at ff_cold and 5.0 V, back to the transient. With them every one of the 70 stage runs and the 16 extracted runs solved its operating point by Newton or gmin stepping, in a scratch copy of each run cut short after the operating point.

| Circuit | Nets set | Start level |
|---|---|---|
| Node comparators | output, second stage and its inverter, first-stage loads, AVIN bias | sw_neg high, the other three low, loads 0.6 and 0.75 V, bias VIN - 1.2 V |
| Triode and dead-time detectors | `above_top`, `gl_below`, `gl_above`, `gh_high`, GL | both gates off |
| Tie level shifters | input inverter and both latch nodes | tie-down input high, low-side tie and slow-charge inputs low |
| Mid tap select | both pass gates | slow tap on |
| Input bias loop | NBIAS, follower gate and source, mirror and cascode, IHS, ILS | near their levels (VIN/10 on the follower source) |
| Valley sense | held gate and its source, X, the second stage, the cascode node, IVAL | holding, held gate at its source |

The enable drivers came in after these runs. With them, three of the five fast runs at ff_cold (3.0 V 200 mA, 5.0 V 200 mA, 3.0 V 400 mA) fell back on the transient again. Setting each driver's inverter nodes at VDD (every enable is low in the operating point) brought two of them back to DC, and the last one (3.0 V, 200 mA) converged by Newton once the node itself was set at the diode level, where it sits with both switches off. A guess of AVIN on GH, tried next, let one slow run at ff_cold (3.0 V, 300 mA, not a sign-off condition) reach DC but sent three slow runs at ff_cold back to the transient, and one of those, starting with the inductor 133 mA low, then failed its function (the low side was not driven in the low time). It was taken out again. With the guesses above, all twelve stage runs at ff_cold (both modes, 3.0 and 5.0 V, 200 to 400 mA and the two output-range runs) reached DC by Newton in `signoff sim`. The slow run at 3.0 V and 300 mA still falls back, so the solution still depends on the start in ways that a guess per net does not settle. This stays open on the pending list with the count of the sign-off run.

The ramped transient stays in the control blocks as a last resort. The power-up bench starts with both supplies at 0 V, so its operating point is the trivial one and it needs none of this.

## Results

With the nodesets, Newton alone found the operating point in op-only runs by hand (stopped after the operating point, with the start-up file of `signoff sim`) at all four corners for both modes at 3.0 and 5.0 V, 200 and 400 mA, in the two output-range runs at each corner, at tt 4.0 V 300 mA, and in the eight forced-offset runs at tt. In the 20 mismatch runs at tt (five seeds, both modes, 3.0 and 5.0 V, 300 mA), 17 converged by Newton and 3 by gmin stepping.

The seven runs and one typical run were then simulated with `signoff sim` on the schematic, before and after the change, on the same commit. After it, all eight reached the DC solution by Newton without stepping. The "before" figures are these reruns, not those of the sign-off run.

| Run | Start error (mA) | Rise (ns) | Fall (ns) | Margin (dB) | Faulty periods |
|---|---|---|---|---|---|
| fast, ff_cold, 3.0 V, 200 mA | -133 / 0 | 1.73 / 3.21 | 2.93 / 2.79 | 1.88 / 2.05 | 0 / 0 |
| fast, ff_cold, 3.0 V, 400 mA | -285 / 0 | 1.82 / 3.67 | 3.14 / 2.93 | 1.97 / 3.76 | 0 / 0 |
| fast, ff_cold, 5.0 V, 400 mA | -245 / 0 | 1.92 / 4.24 | 2.47 / 2.91 | 2.25 / 3.75 | 0 / 0 |
| fast, ss_cold, 5.0 V, 400 mA | -244 / 0 | 3.31 / 15.25 | 2.91 / 3.20 | 3.68 / -2.51 | 1 / 1 |
| slow, ff_cold, 3.0 V, 400 mA | -285 / 0 | 3.68 / 3.58 | 5.78 / 4.96 | 0.94 / 2.40 | 0 / 0 |
| slow, ff_cold, 3.0 V, 400 mA, 1.8 V out | -333 / 0 | 3.70 / 3.68 | 6.17 / 5.30 | -6.37 / -3.92 | 0 / 0 |
| slow, ff_cold, 5.0 V, 200 mA, 1.0 V out | -105 / 0 | 3.16 / 3.50 | 4.40 / 4.57 | 1.06 / 1.16 | 0 / 0 |
| slow, tt, 4.0 V, 300 mA | 0 / 0 | 4.413 / 4.413 | 5.974 / 5.975 | 3.383 / 3.378 | 0 / 0 |

Each cell gives the figure before and after. Fast-mode rows give `margin_hf_db`, slow-mode rows `margin_db`. At tt the stage reached DC before too (by gmin stepping), and the figures moved by solver tolerance only.

The fast rise at ff_cold, which the fallback had put at 1.73 to 1.92 ns, is 3.21 to 4.24 ns from a steady start. At ss_cold, 5.0 V and 400 mA one period still fails in fast mode, because nodewave finds the rise not finished within 60 ns of PWM high. It failed the same way from the fallback start, so the start is not its cause (see "Late bell at ss_cold" for the same fault at 200 mA). `core_edges`, the demo decks and the power-up bench were not rerun.
