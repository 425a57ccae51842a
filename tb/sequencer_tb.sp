Edge sequencer in d_cosim with scripted comparator edges, one slow and one fast period

.include sequencer.spice

* Timing. CLK is 256 MHz and PWM edges fall half a clock after a CLK edge.
.param tclk={1/256e6}
.param trise1={1n+20.5*tclk}
.param tfall1={trise1+26*tclk}
.param trise2={trise1+64*tclk}
.param tfall2={tfall1+64*tclk}

* Supply
vdd_src vdd_in 0 {vdd}
lvdd vdd_in vdd_l 0.1n
rvdd vdd_l vdd 50m
cvdd vdd 0 1n

* Clock and commands through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk 100
vpwm pwm_src 0 pulse(0 {vdd} {trise1} 100p 100p {26*tclk-100p} {64*tclk})
rpwm pwm_src pwm 100
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 100
vfast fast_src 0 pwl(0 0 {tfall1+60n} 0 {tfall1+60.1n} {vdd})
rfast fast_src fast 100

* Comparator and detector outputs for a slow edge in each period. On the rise
* the node leaves the diode level (sw_neg low), lifts off (above_low), passes
* mid, high and the triode entry (above_top); on the fall it drops through high,
* mid and low to the diode level.
vsw_neg sw_neg_src 0 pwl(0 0
+ {trise1+8n} 0 {trise1+8.2n} {vdd} {trise1+18n} {vdd} {trise1+18.2n} 0
+ {tfall1+13n} 0 {tfall1+13.2n} {vdd} {tfall1+30n} {vdd} {tfall1+30.2n} 0
+ {trise2+8n} 0 {trise2+8.2n} {vdd} {trise2+18n} {vdd} {trise2+18.2n} 0
+ {tfall2+13n} 0 {tfall2+13.2n} {vdd} {tfall2+30n} {vdd} {tfall2+30.2n} 0)
vabove_low above_low_src 0 pwl(0 0
+ {trise1+20n} 0 {trise1+20.2n} {vdd} {tfall1+11n} {vdd} {tfall1+11.2n} 0
+ {trise2+20n} 0 {trise2+20.2n} {vdd} {tfall2+11n} {vdd} {tfall2+11.2n} 0)
vabove_mid above_mid_src 0 pwl(0 0
+ {trise1+22n} 0 {trise1+22.2n} {vdd} {tfall1+9n} {vdd} {tfall1+9.2n} 0
+ {trise2+22n} 0 {trise2+22.2n} {vdd} {tfall2+9n} {vdd} {tfall2+9.2n} 0)
vabove_high above_high_src 0 pwl(0 0
+ {trise1+24n} 0 {trise1+24.2n} {vdd} {tfall1+7n} {vdd} {tfall1+7.2n} 0
+ {trise2+24n} 0 {trise2+24.2n} {vdd} {tfall2+7n} {vdd} {tfall2+7.2n} 0)
vabove_top above_top_src 0 pwl(0 0
+ {trise1+25n} 0 {trise1+25.2n} {vdd} {tfall1+6n} {vdd} {tfall1+6.2n} 0
+ {trise2+25n} 0 {trise2+25.2n} {vdd} {tfall2+6n} {vdd} {tfall2+6.2n} 0)
vgl_below gl_below_src 0 pwl(0 0
+ {trise1+11n} 0 {trise1+11.2n} {vdd} {tfall1+24n} {vdd} {tfall1+24.2n} 0
+ {trise2+11n} 0 {trise2+11.2n} {vdd} {tfall2+24n} {vdd} {tfall2+24.2n} 0)
vgl_above gl_above_src 0 pwl(0 {vdd}
+ {trise1+4n} {vdd} {trise1+4.2n} 0 {tfall1+34n} 0 {tfall1+34.2n} {vdd}
+ {trise2+4n} {vdd} {trise2+4.2n} 0 {tfall2+34n} 0 {tfall2+34.2n} {vdd})
vgh_high gh_high_src 0 pwl(0 {vdd}
+ {trise1+14n} {vdd} {trise1+14.2n} 0 {tfall1+18n} 0 {tfall1+18.2n} {vdd}
+ {trise2+14n} {vdd} {trise2+14.2n} 0 {tfall2+18n} 0 {tfall2+18.2n} {vdd})
rsw_neg sw_neg_src sw_neg 1k
rabove_low above_low_src above_low 1k
rabove_mid above_mid_src above_mid 1k
rabove_high above_high_src above_high 1k
rabove_top above_top_src above_top 1k
rgl_below gl_below_src gl_below 1k
rgl_above gl_above_src gl_above 1k
rgh_high gh_high_src gh_high 1k

* Sequencer
xseq vdd 0 clk rst_n pwm fast sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ pre_on0 pre_on1 pre_on2 pre_on3 pre_on4 norm_on0 norm_on1 norm_on2 norm_on3 norm_on4
+ pre_off0 pre_off1 pre_off2 pre_off3 pre_off4 norm_off0 norm_off1 norm_off2 norm_off3 norm_off4
+ pre_dump hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on ls_slow_on ls_slow_off ls_hold mid_fast
+ sequencer

* Next-stage loads
xload_pre_on2 pre_on2 0 0 vdd vdd nc_pre_on2 sky130_fd_sc_hd__inv_1
xload_pre_on4 pre_on4 0 0 vdd vdd nc_pre_on4 sky130_fd_sc_hd__inv_1
xload_pre_off2 pre_off2 0 0 vdd vdd nc_pre_off2 sky130_fd_sc_hd__inv_1
xload_pre_dump pre_dump 0 0 vdd vdd nc_pre_dump sky130_fd_sc_hd__inv_1
xload_hs_tie_on hs_tie_on 0 0 vdd vdd nc_hs_tie_on sky130_fd_sc_hd__inv_1
xload_hs_tie_off hs_tie_off 0 0 vdd vdd nc_hs_tie_off sky130_fd_sc_hd__inv_1
xload_ls_slow_on ls_slow_on 0 0 vdd vdd nc_ls_slow_on sky130_fd_sc_hd__inv_1
xload_ls_tie_on ls_tie_on 0 0 vdd vdd nc_ls_tie_on sky130_fd_sc_hd__inv_1

.save v(pwm) v(sw_neg) v(above_low) v(above_mid) v(above_high) v(above_top) v(gl_above) v(gh_high)
+ v(pre_on2) v(pre_on4) v(norm_on1) v(norm_on2) v(pre_off2) v(norm_off1) v(norm_off3) v(pre_dump)
+ v(hs_tie_on) v(hs_tie_off) v(ls_slow_on) v(ls_tie_on) v(mid_fast)
.tran 20p 620n

* Slow period, delays in s. The code steps are read on the bit that each step
* drops with the RTL's slow codes: NORM1 10 to LIFT 8 drops bit 1, NORM4 15 to
* NORM5 13 drops bit 1 and NORM5 13 to NORM6 5 drops bit 3.
.meas tran pre_on_s trig v(sw_neg) val={vdd/2} rise=1 targ v(pre_on2) val={vdd/2} rise=1
.meas tran lift_s trig v(above_low) val={vdd/2} rise=1 targ v(norm_on1) val={vdd/2} fall=1
.meas tran pre_drop_s trig v(above_mid) val={vdd/2} rise=1 targ v(pre_on2) val={vdd/2} fall=1
.meas tran tie_on_s trig v(above_top) val={vdd/2} rise=1 targ v(hs_tie_on) val={vdd/2} rise=1
.meas tran pre_off_s trig v(pwm) val={vdd/2} fall=1 targ v(pre_off2) val={vdd/2} rise=1
.meas tran pre_off_drop_s trig v(above_high) val={vdd/2} fall=1 targ v(pre_dump) val={vdd/2} rise=1
.meas tran norm5_s trig v(above_high) val={vdd/2} fall=1 targ v(norm_off1) val={vdd/2} fall=1
.meas tran norm6_s trig v(above_mid) val={vdd/2} fall=1 targ v(norm_off3) val={vdd/2} fall=1
.meas tran tie_off_s trig v(sw_neg) val={vdd/2} rise=2 targ v(hs_tie_off) val={vdd/2} rise=2
.meas tran ls_slow_on_s trig v(gh_high) val={vdd/2} rise=1 targ v(ls_slow_on) val={vdd/2} rise=2
.meas tran ls_tie_on_s trig v(gl_above) val={vdd/2} rise=1 targ v(ls_tie_on) val={vdd/2} rise=2

* Fast period. PRE_CODE is 31 in both modes, so pre_on4 also pulses in the slow
* period and the fast one is its second. NORM1 22 to LIFT 18 drops bit 2, which
* the slow codes never set.
.meas tran pre_on_fast_s trig v(sw_neg) val={vdd/2} rise=3 targ v(pre_on4) val={vdd/2} rise=2
.meas tran lift_fast_s trig v(above_low) val={vdd/2} rise=2 targ v(norm_on2) val={vdd/2} fall=1
.meas tran pre_drop_fast_s trig v(above_mid) val={vdd/2} rise=2 targ v(pre_on4) val={vdd/2} fall=2
.meas tran mid_fast_slow find v(mid_fast) at={trise1+50n}
.meas tran mid_fast_fast find v(mid_fast) at={trise2+50n}

* Figures in ns
.meas tran t_pre_on param='pre_on_s*1e9'
.meas tran t_lift param='lift_s*1e9'
.meas tran t_pre_drop param='pre_drop_s*1e9'
.meas tran t_tie_on param='tie_on_s*1e9'
.meas tran t_pre_off param='pre_off_s*1e9'
.meas tran t_pre_off_drop param='pre_off_drop_s*1e9'
.meas tran t_norm5 param='norm5_s*1e9'
.meas tran t_norm6 param='norm6_s*1e9'
.meas tran t_tie_off param='tie_off_s*1e9'
.meas tran t_ls_slow_on param='ls_slow_on_s*1e9'
.meas tran t_ls_tie_on param='ls_tie_on_s*1e9'
.meas tran t_pre_on_fast param='pre_on_fast_s*1e9'
.meas tran t_lift_fast param='lift_fast_s*1e9'
.meas tran t_pre_drop_fast param='pre_drop_fast_s*1e9'
* Drop-out delay outside the logic (inverter, bridges and buffer)
.meas tran t_pre_drop_cells param='pre_drop_s*1e9-tlogic_ns'

.end
