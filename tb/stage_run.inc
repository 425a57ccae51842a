* Stage control for sign-off: node and supplies only, so that it runs on the extracted core

.control
set wr_vecnames
set wr_singlescale

* Where the DC solution fails, a short transient with the supplies ramped gives every latch the
* state that it reaches at power-up.
optran 1 1 1 1n 300n 100n

* One analysis only: the co-simulated sequencer cannot be loaded twice in a run.
* A 50 ps step moved no edge figure by more than 0.003 ns against 10 ps, in both modes.
save v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(xdut.gh) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd)
+ v(ron_node) v(duty_node) v(istart_node) i(lfilter) i(v.xdut.vgate_probe)
tran 50p 305n 0 50p
let ron_ohm = v(ron_node)[0]
let duty = v(duty_node)[0]
let inductor_start_error_ma = 1000*(i(lfilter)[0] - v(istart_node)[0])
print ron_ohm duty inductor_start_error_ma
wrdata node.txt v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd) i(v.xdut.vgate_probe)
.endc
