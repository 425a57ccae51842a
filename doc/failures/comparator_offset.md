# Node comparator systematic offset

The output inverter's switching threshold did not sit at the second stage's balance point, which gave about -20 mV of offset at the input at ss_cold (about 0.27 V referred to SW).

Fix: a push-pull third stage built from copies of the mirror and its left load, so it balances at its own switching point.
