# Node comparator fired early on fast ramps

With a capacitor from each input to the opposite load, above_mid switched 2.4 ns before a 0.5 V/ns node ramp reached 0.4 VIN (`comparator_tb` at tt, 5.0 V), with SWDIV still 0.8 V below REF_MID. The rising input drags the tail of the pair with it, which takes most of the tail current away from the left load, and the capacitor pushed another 11 uA into the right one. Fix: the capacitors are gone, and the losing load keeps 4 uA of keep-alive current above the hysteresis sink, so no node slope can make it the larger one.
