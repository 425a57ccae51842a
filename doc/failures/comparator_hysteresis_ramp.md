# Node comparator hysteresis read wide on slow ramps

On ramps like the 300 ns trapezoids of the earlier benches (16 mV/ns at SWDIV) the hysteresis of the new comparator read about 55 mV wider at the node than on ramps four times slower (197 against 141 mV for above_mid at tt and 4.0 V, hand bench), because with a few mV of overdrive it takes about 1.5 ns to switch. Fix: the slow trapezoids of `comparator_tb` and `comparator_mm` crawl through a window around each threshold at 2 mV/ns, which leaves under 5 mV of delay in each trip point.
