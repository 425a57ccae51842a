# Dead-time comparators starved at ss_cold

Skewed inverters cannot place the GH and GL trip points inside their windows over corners, so the detectors are small PMOS-input comparators on VDD. With the GL divider at 0.113 the comparator tail went into triode at ss_cold, where a thin PMOS needs about 1.1 V across it at 1.62 V.

Fix: divider ratio 0.07 and a wider input pair. The trip points now hold at every corner, but three delays at ss_cold and ss_hot are 2.1 to 2.6 ns against the 2 ns budget (`dead_time_tb`). That is still open: an NMOS low-threshold input stage on level-shifted inputs would remove it.
