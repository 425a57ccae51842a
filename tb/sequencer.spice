* Edge sequencer in d_cosim, with kit cells at its pins

.subckt sequencer VDD GND CLK RST_N PWM FAST SW_NEG ABOVE_LOW ABOVE_MID ABOVE_HIGH ABOVE_TOP GL_BELOW GL_ABOVE GH_HIGH PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4 PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4 PRE_DUMP HS_TIE_ON HS_PRE_ARM HS_NORM_ARM HS_TIE_OFF LS_TIE_ON LS_SLOW_ON LS_SLOW_OFF LS_HOLD MID_FAST

* Clock and commands
xbuf_clk CLK GND GND VDD VDD clk_buf sky130_fd_sc_hd__buf_2
xbuf_rst_n RST_N GND GND VDD VDD rst_n_buf sky130_fd_sc_hd__buf_2
xbuf_pwm PWM GND GND VDD VDD pwm_buf sky130_fd_sc_hd__buf_2
xbuf_fast FAST GND GND VDD VDD fast_buf sky130_fd_sc_hd__buf_2

* Comparator and detector loads, undone in the Verilog shell
xinv_sw_neg SW_NEG GND GND VDD VDD sw_neg_inv sky130_fd_sc_hd__inv_1
xinv_above_low ABOVE_LOW GND GND VDD VDD above_low_inv sky130_fd_sc_hd__inv_1
xinv_above_mid ABOVE_MID GND GND VDD VDD above_mid_inv sky130_fd_sc_hd__inv_1
xinv_above_high ABOVE_HIGH GND GND VDD VDD above_high_inv sky130_fd_sc_hd__inv_1
xinv_above_top ABOVE_TOP GND GND VDD VDD above_top_inv sky130_fd_sc_hd__inv_1
xinv_gl_below GL_BELOW GND GND VDD VDD gl_below_inv sky130_fd_sc_hd__inv_1
xinv_gl_above GL_ABOVE GND GND VDD VDD gl_above_inv sky130_fd_sc_hd__inv_1
xinv_gh_high GH_HIGH GND GND VDD VDD gh_high_inv sky130_fd_sc_hd__inv_1

* Logic
ain_bridge
+ [clk_buf rst_n_buf pwm_buf fast_buf sw_neg_inv above_low_inv above_mid_inv
+ above_high_inv above_top_inv gl_below_inv gl_above_inv gh_high_inv]
+ [clk_d rst_n_d pwm_d fast_d sw_neg_d above_low_d above_mid_d
+ above_high_d above_top_d gl_below_d gl_above_d gh_high_d]
+ in_bridge
asequencer
+ [clk_d rst_n_d pwm_d fast_d sw_neg_d above_low_d above_mid_d
+ above_high_d above_top_d gl_below_d gl_above_d gh_high_d]
+ [pre_on0_d pre_on1_d pre_on2_d pre_on3_d pre_on4_d norm_on0_d
+ norm_on1_d norm_on2_d norm_on3_d norm_on4_d pre_off0_d pre_off1_d
+ pre_off2_d pre_off3_d pre_off4_d norm_off0_d norm_off1_d norm_off2_d
+ norm_off3_d norm_off4_d pre_dump_d hs_tie_on_d hs_pre_arm_d hs_norm_arm_d
+ hs_tie_off_d ls_tie_on_d ls_slow_on_d ls_slow_off_d ls_hold_d mid_fast_d]
+ sequencer_logic
aout_bridge
+ [pre_on0_d pre_on1_d pre_on2_d pre_on3_d pre_on4_d norm_on0_d
+ norm_on1_d norm_on2_d norm_on3_d norm_on4_d pre_off0_d pre_off1_d
+ pre_off2_d pre_off3_d pre_off4_d norm_off0_d norm_off1_d norm_off2_d
+ norm_off3_d norm_off4_d pre_dump_d hs_tie_on_d hs_pre_arm_d hs_norm_arm_d
+ hs_tie_off_d ls_tie_on_d ls_slow_on_d ls_slow_off_d ls_hold_d mid_fast_d]
+ [pre_on0_a pre_on1_a pre_on2_a pre_on3_a pre_on4_a norm_on0_a
+ norm_on1_a norm_on2_a norm_on3_a norm_on4_a pre_off0_a pre_off1_a
+ pre_off2_a pre_off3_a pre_off4_a norm_off0_a norm_off1_a norm_off2_a
+ norm_off3_a norm_off4_a pre_dump_a hs_tie_on_a hs_pre_arm_a hs_norm_arm_a
+ hs_tie_off_a ls_tie_on_a ls_slow_on_a ls_slow_off_a ls_hold_a mid_fast_a]
+ out_bridge

* d_cosim runs 100 ps behind and the input bridges give up those 100 ps, so
* the logic delay is still tlogic_ns. With delay=1e-12 ngspice cut its step
* back past the Icarus time ("time reversal" in the shim) a few times a run.
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={tlogic_ns*1e-9-1e-10} fall_delay={tlogic_ns*1e-9-1e-10}
.model sequencer_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* Enable drivers
xbuf_pre_on0 pre_on0_a GND GND VDD VDD PRE_ON0 sky130_fd_sc_hd__buf_2
xbuf_pre_on1 pre_on1_a GND GND VDD VDD PRE_ON1 sky130_fd_sc_hd__buf_2
xbuf_pre_on2 pre_on2_a GND GND VDD VDD PRE_ON2 sky130_fd_sc_hd__buf_2
xbuf_pre_on3 pre_on3_a GND GND VDD VDD PRE_ON3 sky130_fd_sc_hd__buf_2
xbuf_pre_on4 pre_on4_a GND GND VDD VDD PRE_ON4 sky130_fd_sc_hd__buf_2
xbuf_norm_on0 norm_on0_a GND GND VDD VDD NORM_ON0 sky130_fd_sc_hd__buf_2
xbuf_norm_on1 norm_on1_a GND GND VDD VDD NORM_ON1 sky130_fd_sc_hd__buf_2
xbuf_norm_on2 norm_on2_a GND GND VDD VDD NORM_ON2 sky130_fd_sc_hd__buf_2
xbuf_norm_on3 norm_on3_a GND GND VDD VDD NORM_ON3 sky130_fd_sc_hd__buf_2
xbuf_norm_on4 norm_on4_a GND GND VDD VDD NORM_ON4 sky130_fd_sc_hd__buf_2
xbuf_pre_off0 pre_off0_a GND GND VDD VDD PRE_OFF0 sky130_fd_sc_hd__buf_2
xbuf_pre_off1 pre_off1_a GND GND VDD VDD PRE_OFF1 sky130_fd_sc_hd__buf_2
xbuf_pre_off2 pre_off2_a GND GND VDD VDD PRE_OFF2 sky130_fd_sc_hd__buf_2
xbuf_pre_off3 pre_off3_a GND GND VDD VDD PRE_OFF3 sky130_fd_sc_hd__buf_2
xbuf_pre_off4 pre_off4_a GND GND VDD VDD PRE_OFF4 sky130_fd_sc_hd__buf_2
xbuf_norm_off0 norm_off0_a GND GND VDD VDD NORM_OFF0 sky130_fd_sc_hd__buf_2
xbuf_norm_off1 norm_off1_a GND GND VDD VDD NORM_OFF1 sky130_fd_sc_hd__buf_2
xbuf_norm_off2 norm_off2_a GND GND VDD VDD NORM_OFF2 sky130_fd_sc_hd__buf_2
xbuf_norm_off3 norm_off3_a GND GND VDD VDD NORM_OFF3 sky130_fd_sc_hd__buf_2
xbuf_norm_off4 norm_off4_a GND GND VDD VDD NORM_OFF4 sky130_fd_sc_hd__buf_2
xbuf_pre_dump pre_dump_a GND GND VDD VDD PRE_DUMP sky130_fd_sc_hd__buf_2
xbuf_hs_tie_on hs_tie_on_a GND GND VDD VDD HS_TIE_ON sky130_fd_sc_hd__buf_2
xbuf_hs_pre_arm hs_pre_arm_a GND GND VDD VDD HS_PRE_ARM sky130_fd_sc_hd__buf_2
xbuf_hs_norm_arm hs_norm_arm_a GND GND VDD VDD HS_NORM_ARM sky130_fd_sc_hd__buf_2
xbuf_hs_tie_off hs_tie_off_a GND GND VDD VDD HS_TIE_OFF sky130_fd_sc_hd__buf_2
xbuf_ls_tie_on ls_tie_on_a GND GND VDD VDD LS_TIE_ON sky130_fd_sc_hd__buf_2
xbuf_ls_slow_on ls_slow_on_a GND GND VDD VDD LS_SLOW_ON sky130_fd_sc_hd__buf_2
xbuf_ls_slow_off ls_slow_off_a GND GND VDD VDD LS_SLOW_OFF sky130_fd_sc_hd__buf_2
xbuf_ls_hold ls_hold_a GND GND VDD VDD LS_HOLD sky130_fd_sc_hd__buf_2
xbuf_mid_fast mid_fast_a GND GND VDD VDD MID_FAST sky130_fd_sc_hd__buf_2

* Pin wiring
cw_clk CLK GND 5f
cw_rst_n RST_N GND 5f
cw_pwm PWM GND 5f
cw_fast FAST GND 5f
cw_sw_neg SW_NEG GND 5f
cw_above_low ABOVE_LOW GND 5f
cw_above_mid ABOVE_MID GND 5f
cw_above_high ABOVE_HIGH GND 5f
cw_above_top ABOVE_TOP GND 5f
cw_gl_below GL_BELOW GND 5f
cw_gl_above GL_ABOVE GND 5f
cw_gh_high GH_HIGH GND 5f
cw_pre_on0 PRE_ON0 GND 5f
cw_pre_on1 PRE_ON1 GND 5f
cw_pre_on2 PRE_ON2 GND 5f
cw_pre_on3 PRE_ON3 GND 5f
cw_pre_on4 PRE_ON4 GND 5f
cw_norm_on0 NORM_ON0 GND 5f
cw_norm_on1 NORM_ON1 GND 5f
cw_norm_on2 NORM_ON2 GND 5f
cw_norm_on3 NORM_ON3 GND 5f
cw_norm_on4 NORM_ON4 GND 5f
cw_pre_off0 PRE_OFF0 GND 5f
cw_pre_off1 PRE_OFF1 GND 5f
cw_pre_off2 PRE_OFF2 GND 5f
cw_pre_off3 PRE_OFF3 GND 5f
cw_pre_off4 PRE_OFF4 GND 5f
cw_norm_off0 NORM_OFF0 GND 5f
cw_norm_off1 NORM_OFF1 GND 5f
cw_norm_off2 NORM_OFF2 GND 5f
cw_norm_off3 NORM_OFF3 GND 5f
cw_norm_off4 NORM_OFF4 GND 5f
cw_pre_dump PRE_DUMP GND 5f
cw_hs_tie_on HS_TIE_ON GND 5f
cw_hs_pre_arm HS_PRE_ARM GND 5f
cw_hs_norm_arm HS_NORM_ARM GND 5f
cw_hs_tie_off HS_TIE_OFF GND 5f
cw_ls_tie_on LS_TIE_ON GND 5f
cw_ls_slow_on LS_SLOW_ON GND 5f
cw_ls_slow_off LS_SLOW_OFF GND 5f
cw_ls_hold LS_HOLD GND 5f
cw_mid_fast MID_FAST GND 5f

.ends sequencer
