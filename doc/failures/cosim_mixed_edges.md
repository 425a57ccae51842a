# Co-simulated codes lost bits

d_cosim passes the sequencer's outputs to ngspice as events. When one output change held bits that rose and bits that fell at the same instant (a new segment code), ngspice took the falling bits and dropped the rising ones, so the analog side saw a code with bits missing until the next change. In the stage runs this showed as a normal-charge step that never came.

The shell now delays every output's rise by 111 ps and its fall by 1 ps, per bit, so the falling bits of a change always arrive first and alone. The extra 111 ps is counted in the sequencer's logic delay.
