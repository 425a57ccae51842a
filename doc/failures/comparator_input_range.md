# Node comparator input range, delay and offset

A pfet_01v8 input pair needs 1.05 to 1.23 V of gate drive at ss and -40 C, so on a 1.62 V supply its inputs must stay below about 0.4 V. The planned divide-by-10 with a positive foot puts the 80% tap near 0.5 V, so the divider ratio was cut to 1/13.7.

That ratio multiplies the comparator's own offset and hysteresis by 13.7 when referred to SW. Measured in `comparator_tb`, the delay is 1.1 to 1.7 ns against 0.7 ns and the hysteresis 240 to 270 mV against 100 to 200 mV. The offset is estimated at about 0.5 V (3 sigma) at SW from the kit's mismatch coefficients (not simulated), against 100 mV.

This is open. An nfet_01v8_lvt input stage with the foot near 0.7 V, or a comparator supply above VDD, would restore the ratio.
