# Node comparator input range, delay and offset

A pfet_01v8 input pair needs 1.05 to 1.23 V of gate drive at ss and -40 C, so on a 1.62 V supply its inputs had to stay below about 0.4 V, and the divider ratio was cut to 1/13.7. That ratio multiplied the comparator's own offset, hysteresis and delay when referred to SW: in `comparator_tb` the hysteresis was 240 to 270 mV and the delay 1.1 to 1.7 ns, and the offset was estimated at about 0.5 V (3 sigma).

Fix: the input pair is now a pfet_g5v0d10v5 pair on AVIN, which takes its inputs from -0.5 V up to VIN, and SWDIV carries 0.7 of SW (SWTOP 0.45). Simulated with the kit's mismatch models in `comparator_mm`, the spread of the trip centre at the node is now 72 to 84 mV (3 sigma) for above_mid and 91 to 98 mV for sw_neg with its reference, over tt, ss_cold, ss_hot and ff_cold. The delay is still over its budget (see "Node comparator delay on rising ramps").
