# Node comparator offset under mismatch

The first sizing, with low-threshold loads of W 1 L 0.25, a low-threshold PMOS mirror of W 1 L 0.35 and a W 10 input pair, gave 46 mV (1 sigma) at the node for above_mid in `comparator_mm` at tt (30 samples), so 140 mV at 3 sigma. The first stage has a gain near one, so the loads and the mirror count as fully as the input pair, and pfet_01v8_lvt matches poorly. Fix: a W 20 input pair, loads and copies of W 2 L 0.35, a mirror of W 2 L 0.5, and the paralleled copies drawn as separate instances so that their mismatch averages; above_mid is now at 72 to 84 mV (3 sigma) over the corners. above_top, on the 0.45 tap, is at 151 to 180 mV and stays open.
