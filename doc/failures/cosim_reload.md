# A second analysis in a stage run lost the sequencer

The stage deck first ran an operating point, then `alterparam` and `reset` to set the duty and the inductor's start current, then the transient. Every analysis after the first reloaded the co-simulated sequencer with no ports ("mismatched XSPICE/co-simulator input counts: 10/0"), so the logic outputs sat at their defaults.

Fix: one analysis a deck. The stage bench computes the high-side resistance, the duty and the start current with behavioural sources in its own operating point, and the power-up bench runs both supply orders in one transient.
