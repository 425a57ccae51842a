* Stage testbench body: supplies, filter, load, sequencer and the driver
* The deck that includes it adds its own control block.

* Defaults for a run by hand; signoff sets the corner's own after these
.param vin=4.0 iload=0.3 vdd=1.8 tlogic_ns=0.4

* Timing and filter
.param period=250n tstart=60.09n clock=3.90625n
.param lout=1u rlout=1.26 cout=10u vout=1.2

* Ron, duty and start current
* The bench computes these from a probe at the corner in its own operating point, because a
* reset between runs would restart the co-simulated sequencer. ron_node holds the high-side
* resistance, duty_node the duty, istart_node the inductor current at t = 0: its valley current
* plus what it loses before the first PWM edge.
bron ron_node 0 v = 0.1/abs(i(vron_probe))/120
rron ron_node 0 1k
bduty duty_node 0 v = ({vout} + {iload}*({rlout} + v(ron_node)))/{vin}
rduty duty_node 0 1k
bistart istart_node 0 v = {iload} - 0.5*({vin} - {vout} - {iload}*({rlout} + v(ron_node)))*v(duty_node)*{period}/{lout}
+ + ({vout} + {iload}*{rlout})*{tstart}/{lout}
ristart istart_node 0 1k

* Input supply, 0.1 nH and 10 mohm to 10 nF at the pins
vsupply vin_source 0 {vin}
lsupply vin_source vin_a 0.1n
rsupply vin_a vin_pin 10m
cbypass vin_pin vin_esr 10n
rbypass vin_esr 0 20m
vpvin vin_pin pvin 0
vavin vin_pin avin 0

* Logic supply and reference current
vlogic vdd_source 0 {vdd}
llogic vdd_source vdd_a 0.1n
rlogic vdd_a vdd_pin 50m
clogic vdd_pin 0 1n
vvdd vdd_pin vdd 0
iiref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 0.2p

* Clock, PWM, mode and reset, 100 ps edges
vclk clk 0 pulse(0 {vdd} {clock/2} 100p 100p {clock/2 - 100p} {clock})
bpwm pwm 0 v = {vdd}*min(1, max(0, (time - {tstart})/100p))*min(1, max(0, ({tstart} + v(duty_node)*{period} - time)/100p))
vfast fast 0 {fast*vdd}
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})

* Sequencer and driver
.include sequencer.spice
.include ../circuits/edge_driver.spice
xseq vdd 0 clk rst_n pwm fast sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ pre_on0 pre_on1 pre_on2 pre_on3 pre_on4 norm_on0 norm_on1 norm_on2 norm_on3 norm_on4
+ pre_off0 pre_off1 pre_off2 pre_off3 pre_off4 norm_off0 norm_off1 norm_off2 norm_off3 norm_off4
+ pre_dump hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on ls_slow_on ls_slow_off ls_hold mid_fast
+ sequencer
xdut pvin avin sw pgnd 0 vdd iref
+ pre_on0 pre_on1 pre_on2 pre_on3 pre_on4 norm_on0 norm_on1 norm_on2 norm_on3 norm_on4
+ pre_off0 pre_off1 pre_off2 pre_off3 pre_off4 norm_off0 norm_off1 norm_off2 norm_off3 norm_off4
+ pre_dump hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on ls_slow_on ls_slow_off ls_hold mid_fast
+ sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ edge_driver
vpgnd pgnd 0 0

* Filter and load
* The kick sets the inductor current in the operating point and fades within 20 ps.
bkick lx sw v = (v(vout) + v(istart_node)*{rlout} - v(sw))*max(0, 1 - time/20p)
lfilter lx lr {lout}
rfilter lr vout {rlout}
cfilter vout_c 0 {cout}
rfilter_esr vout vout_c 5m
rload vout 0 {vout/iload}
.ic v(vout)={vout} v(vout_c)={vout}

* Ron probe: one unit of the high side, fully on, 0.1 V across
xron_probe ron_drain 0 vin_source vin_source sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=62.9 ps=62.9
vron_probe ron_drain 0 {vin - 0.1}

* Operating point
* From all nodes at zero, Newton, gmin and source stepping failed at ff_cold and once at ss_cold,
* mostly in limit cycles on the logic-low nets, and the transient fallback then lost the inductor
* current and the output level. So the latches and logic nets outside the core start at their levels
* in reset and the analog nodes near theirs. Nets inside xcore are set by the deck, because the
* extracted core names them differently (stage_core_start.inc and core_edges.sp).

* Node comparators: sw_neg high, the rest low
.nodeset v(sw_neg)={vdd} v(xdut.xcneg.stage2)={vdd} v(xdut.xcneg.out_b)=0
+ v(xdut.xcneg.left)=0.6 v(xdut.xcneg.right)=0.75 v(xdut.xcneg.pbias)={vin - 1.2}
.nodeset v(above_low)=0 v(xdut.xclow.stage2)=0 v(xdut.xclow.out_b)={vdd}
+ v(xdut.xclow.left)=0.75 v(xdut.xclow.right)=0.6 v(xdut.xclow.pbias)={vin - 1.2}
.nodeset v(above_mid)=0 v(xdut.xcmid.stage2)=0 v(xdut.xcmid.out_b)={vdd}
+ v(xdut.xcmid.left)=0.75 v(xdut.xcmid.right)=0.6 v(xdut.xcmid.pbias)={vin - 1.2}
.nodeset v(above_high)=0 v(xdut.xchigh.stage2)=0 v(xdut.xchigh.out_b)={vdd}
+ v(xdut.xchigh.left)=0.75 v(xdut.xchigh.right)=0.6 v(xdut.xchigh.pbias)={vin - 1.2}

* Node at the diode level
* Every enable is low in the operating point, so both switches are off and the inductor's start
* current flows through the low side's body diode. Without this guess one fast run at ff_cold
* still fell back on the transient.
.nodeset v(sw)=-0.8

* Triode and dead-time detectors, both gates off
.nodeset v(above_top)=0 v(gl_below)={vdd} v(gl_above)=0 v(gh_high)={vdd} v(xdut.gl)=0

* Tie level shifters: tie-down input high, low-side inputs low
.nodeset v(xdut.xshift_tie_off.inb)=0 v(xdut.xshift_tie_off.a)=0 v(xdut.xshift_tie_off.b)={vin}
.nodeset v(xdut.xshift_ls_tie.inb)={vdd} v(xdut.xshift_ls_tie.a)={vin} v(xdut.xshift_ls_tie.b)=0
.nodeset v(xdut.xshift_ls_slow.inb)={vdd} v(xdut.xshift_ls_slow.a)={vin} v(xdut.xshift_ls_slow.b)=0

* Enable drivers, every enable low
.nodeset v(xdut.xdrive_pre_on0.mid)={vdd} v(xdut.xdrive_pre_on0.fast_n)={vdd} v(xdut.xdrive_pre_on1.mid)={vdd} v(xdut.xdrive_pre_on1.fast_n)={vdd}
+ v(xdut.xdrive_pre_on2.mid)={vdd} v(xdut.xdrive_pre_on2.fast_n)={vdd} v(xdut.xdrive_pre_on3.mid)={vdd} v(xdut.xdrive_pre_on3.fast_n)={vdd}
+ v(xdut.xdrive_pre_on4.mid)={vdd} v(xdut.xdrive_pre_on4.fast_n)={vdd} v(xdut.xdrive_norm_on0.mid)={vdd} v(xdut.xdrive_norm_on0.fast_n)={vdd}
+ v(xdut.xdrive_norm_on1.mid)={vdd} v(xdut.xdrive_norm_on1.fast_n)={vdd} v(xdut.xdrive_norm_on2.mid)={vdd} v(xdut.xdrive_norm_on2.fast_n)={vdd}
+ v(xdut.xdrive_norm_on3.mid)={vdd} v(xdut.xdrive_norm_on3.fast_n)={vdd} v(xdut.xdrive_norm_on4.mid)={vdd} v(xdut.xdrive_norm_on4.fast_n)={vdd}
+ v(xdut.xdrive_pre_off0.mid)={vdd} v(xdut.xdrive_pre_off0.fast_n)={vdd} v(xdut.xdrive_pre_off1.mid)={vdd} v(xdut.xdrive_pre_off1.fast_n)={vdd}
+ v(xdut.xdrive_pre_off2.mid)={vdd} v(xdut.xdrive_pre_off2.fast_n)={vdd} v(xdut.xdrive_pre_off3.mid)={vdd} v(xdut.xdrive_pre_off3.fast_n)={vdd}
+ v(xdut.xdrive_pre_off4.mid)={vdd} v(xdut.xdrive_pre_off4.fast_n)={vdd} v(xdut.xdrive_norm_off0.mid)={vdd} v(xdut.xdrive_norm_off0.fast_n)={vdd}
+ v(xdut.xdrive_norm_off1.mid)={vdd} v(xdut.xdrive_norm_off1.fast_n)={vdd} v(xdut.xdrive_norm_off2.mid)={vdd} v(xdut.xdrive_norm_off2.fast_n)={vdd}
+ v(xdut.xdrive_norm_off3.mid)={vdd} v(xdut.xdrive_norm_off3.fast_n)={vdd} v(xdut.xdrive_norm_off4.mid)={vdd} v(xdut.xdrive_norm_off4.fast_n)={vdd}
+ v(xdut.xdrive_hs_tie_on.mid)={vdd} v(xdut.xdrive_hs_tie_on.fast_n)={vdd} v(xdut.xdrive_ls_hold.mid)={vdd} v(xdut.xdrive_ls_hold.fast_n)={vdd}
+ v(xdut.xdrive_ls_slow_off.mid)={vdd} v(xdut.xdrive_ls_slow_off.fast_n)={vdd}

* Mid tap select on the slow tap
.nodeset v(xdut.xdiv.gate_slow)={vin} v(xdut.xdiv.gate_fast)=0

* Input bias loop
.nodeset v(xdut.nbias)=0.78 v(xdut.xbias.x)={vin/10} v(xdut.xbias.gate)={vin/10 + 0.77}
+ v(xdut.xbias.xcore.b)={vin - 1.4} v(xdut.xbias.xcore.casc)={vin - 1.7} v(xdut.ihs)=1 v(xdut.ils)=1

* Valley sense holding, held gate at its source
* The held gate has no DC path but junction leakage, so at ff_cold and tt its level in the operating
* point is set by the simulator's junction conductances (0.85 V at ff_cold). The first sample, which
* ends as PWM rises, replaces it.
.nodeset v(xdut.xvalley.h)=0 v(xdut.xvalley.sh)=0 v(xdut.xvalley.s)=0 v(xdut.xvalley.x)=0
+ v(xdut.xvalley.o)=0.7 v(xdut.xvalley.d2)=0.7 v(xdut.xvalley.dh)={vdd - 1} v(xdut.ival)={vin - 1.1}
