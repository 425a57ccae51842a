# Gaussian edge: three attempts at the shape and spectrum rows

The slow edge must be erf-shaped within 1.5% of VIN and keep its 200 to 500 MHz harmonics 10 dB
under those of an equal trapezoid, with a 10 to 90% time of 4.2 to 7.8 ns. Three redesigns of the
high-side drive were run against these rows. Each figure below is from `stage_slow` at tt, 3.0
and 5.0 V, 200 and 400 mA, on the schematic (`signoff sim` while designing, and for the design now
the sign-off run of 2026-12-20). None meets the shape or
spectrum rows, so `edge_slow_rise`, `shape_slow_rise`, `shape_slow_fall` and `spectrum_slow`
(and their fast-mode and mismatch rows) stay on the pending list with the best figures below.

| Design | Rise, ns | Fall, ns | Shape rise, % | Shape fall, % | Margin, dB |
|---|---|---|---|---|---|
| Before (fixed plateau replica, bell from phase-1 entry) | 2.5 to 7.5 | | 2.5 to 5.5 | 2.6 to 3.6 | -0.8 to 2.2 |
| Attempt 1 | 3.05 to 4.56 | 5.85 to 7.90 | 1.70 to 4.36 | 2.57 to 3.47 | -0.6 to 2.7 |
| Attempt 2 (the design now) | 3.80 to 4.85 | 5.19 to 6.81 | 1.63 to 2.95 | 2.08 to 3.11 | 2.0 to 4.4 |
| Attempt 3 | abandoned, see below | | | | |

## Attempt 1: plateau from the valley current, bell from an event

A valley-current sense in the low side (valley_sense) holds 1/2400 of the valley current while the
low side is tied on, and the plateau replica was biased from it, so the throttled pre-charge stopped
near the real plateau at 200 and 400 mA (review cases D1 and R16). The normal-charge bell was
started by the node leaving the diode level instead of by phase-1 entry (R14), and the tie-up by a
triode detector set by node level against GH (R15). The load spread of the rise shrank from 5 ns to
1.5 ns, but the replica's own offset (replica against switch, throttle against its mirror) decided
whether the pre-charge stopped before lift-off or ran into it, and the bell, started by a comparator
event, came after the node was already moving, so lift-off carried a slope step.

## Attempt 2: current feedback to lift-off and a smooth bell

The approach was split. A coarse pre-charge from a fixed 20 uA reference, throttled by a wide
PMOS at the plateau replica, brings GH near the plateau quickly. A fine approach then pulls GH
with 50 times the error between the held valley current and a 1/1500 sense of the switch current,
less a 30 uA droop, so it stops by itself at about 60% of the valley current whatever the load,
and the switch crosses the last margin at the normal current. The normal-charge bits got a second
RC section (rounder steps), double-size units and a drop-out switch that shorts the second section,
and the codes of an edge were made to nest (see "Codes that did not nest"). The fall starts with
its largest code and steps down at 80% and 40% of VIN before the `sw_neg` tie-down. This is the
design now. The gate current at lift-off is still 40 to 70% of the edge's peak on the rise
(`gate_lift_rise_pct`), because the bell has to be well under way when the node lifts, and the
remaining slope steps at lift-off and landing hold the margin at 2 to 5 dB.

## Attempt 3: pre-biased bell slew

To start the bell without the cascode's dead time (about 8 ns from enable to current at ss_cold,
which stretches the rise to 7.3 to 12.9 ns there), the cascode gates of the normal-charge bits were
pre-biased just under threshold while idle. The bias made the idle cascodes conduct whenever GH
moved, which pulled GH during the tie-down and upset the approach. It was reverted.

## Why the rows stay out of reach for now

The shape error of a constant-current edge on the switch is set by its Miller capacitance, which
is 2.8 to 3.3 pF over the lower 70% of the swing but 5 to 20 pF near the on level. An erf needs the
gate current to follow that capacitance over the swing, and every step of our bell is an event
(a comparator, the logic and a level shifter, 1 to 2 ns at ss_cold) behind the node. A throw-away
behavioural sweep of the node equation with that capacitance, not kept in the project, gave a best
rise shape of about 1.8 to 2.2% with 1 ns of event latency and needed a latency near zero for 1.5%.
A continuous taper by node level, without events, is the next thing to try once the rest of the
specification is built.
