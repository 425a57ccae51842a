* Stage control for the demo: node, supplies and the gate current of each segment (schematic only)

.control
set wr_vecnames
set wr_singlescale

* Where the DC solution fails, a short transient with the supplies ramped gives every latch the
* state that it reaches at power-up.
optran 1 1 1 1n 300n 100n

* One analysis only: the co-simulated sequencer cannot be loaded twice in a run.
save v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(xdut.gh) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd)
+ v(ron_node) v(duty_node) v(istart_node) i(lfilter) i(v.xdut.vgate_probe)
* Gate currents by segment, for the plots
save @m.xdut.xcore.xseg.xmthl.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xseg.xmec.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xseg.xmnc0.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xseg.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xseg.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xseg.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xseg.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xties.xmtu.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xseg.xmthh.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xseg.xmdno.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xties.xmtd.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 50p 305n 0 50p
let pre_charge = @m.xdut.xcore.xseg.xmthl.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xseg.xmec.msky130_fd_pr__nfet_g5v0d10v5[id]
let normal_charge = @m.xdut.xcore.xseg.xmnc0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xseg.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ + @m.xdut.xcore.xseg.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xseg.xmnc3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ + @m.xdut.xcore.xseg.xmnc4.msky130_fd_pr__nfet_g5v0d10v5[id]
let tie_up = @m.xdut.xties.xmtu.msky130_fd_pr__nfet_g5v0d10v5[id]
let pre_discharge = @m.xdut.xcore.xseg.xmthh.msky130_fd_pr__nfet_g5v0d10v5[id]
let normal_discharge = @m.xdut.xcore.xseg.xmdno.msky130_fd_pr__pfet_g5v0d10v5[id]
let tie_down = @m.xdut.xties.xmtd.msky130_fd_pr__pfet_g5v0d10v5[id]
let ron_ohm = v(ron_node)[0]
let duty = v(duty_node)[0]
let inductor_start_error_ma = 1000*(i(lfilter)[0] - v(istart_node)[0])
print ron_ohm duty inductor_start_error_ma
wrdata node.txt v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd) i(v.xdut.vgate_probe)
wrdata segments.txt v(sw) v(xdut.gh) v(xdut.gl) pre_charge normal_charge tie_up pre_discharge normal_discharge tie_down
.endc
