* Switching-node driver, top level
.include power_stage.spice
.include vin_bias.spice
.include hs_core.spice
.include ls_segments.spice
.include tie_switches.spice
.include dead_time.spice
.include sense_divider.spice
.include node_comparator.spice
.include valley_sense.spice
.include enable_driver.spice

.subckt edge_driver PVIN AVIN SW PGND GND VDD IREF
+ PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4
+ PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4
+ PRE_DUMP HS_TIE_ON HS_PRE_ARM HS_NORM_ARM HS_TIE_OFF LS_TIE_ON LS_SLOW_ON LS_SLOW_OFF LS_HOLD MID_FAST
+ SW_NEG ABOVE_LOW ABOVE_MID ABOVE_HIGH ABOVE_TOP GL_BELOW GL_ABOVE GH_HIGH

* Power switches
* The zero-volt source reads the switch's gate current for the stage bench.
xpower PVIN SW gh_switch GL PGND power_stage
vgate_probe GH gh_switch 0

* Bias
xbias AVIN VDD GND IREF ihs ils nbias vin_bias

* Enable drivers
* The segment slews are RC sections on each enable. Driven straight from the logic's buffers
* they doubled at ss_cold and 1.62 V, so each goes through a driver whose resistor sets it.
* The ties and the low side keep their slow slews in fast mode.
xdrive_pre_on0 PRE_ON0 pre_on0_s MID_FAST VDD GND enable_driver
xdrive_pre_on1 PRE_ON1 pre_on1_s MID_FAST VDD GND enable_driver
xdrive_pre_on2 PRE_ON2 pre_on2_s MID_FAST VDD GND enable_driver
xdrive_pre_on3 PRE_ON3 pre_on3_s MID_FAST VDD GND enable_driver
xdrive_pre_on4 PRE_ON4 pre_on4_s MID_FAST VDD GND enable_driver
xdrive_norm_on0 NORM_ON0 norm_on0_s MID_FAST VDD GND enable_driver
xdrive_norm_on1 NORM_ON1 norm_on1_s MID_FAST VDD GND enable_driver
xdrive_norm_on2 NORM_ON2 norm_on2_s MID_FAST VDD GND enable_driver
xdrive_norm_on3 NORM_ON3 norm_on3_s MID_FAST VDD GND enable_driver
xdrive_norm_on4 NORM_ON4 norm_on4_s MID_FAST VDD GND enable_driver
xdrive_pre_off0 PRE_OFF0 pre_off0_s MID_FAST VDD GND enable_driver
xdrive_pre_off1 PRE_OFF1 pre_off1_s MID_FAST VDD GND enable_driver
xdrive_pre_off2 PRE_OFF2 pre_off2_s MID_FAST VDD GND enable_driver
xdrive_pre_off3 PRE_OFF3 pre_off3_s MID_FAST VDD GND enable_driver
xdrive_pre_off4 PRE_OFF4 pre_off4_s MID_FAST VDD GND enable_driver
xdrive_norm_off0 NORM_OFF0 norm_off0_s MID_FAST VDD GND enable_driver
xdrive_norm_off1 NORM_OFF1 norm_off1_s MID_FAST VDD GND enable_driver
xdrive_norm_off2 NORM_OFF2 norm_off2_s MID_FAST VDD GND enable_driver
xdrive_norm_off3 NORM_OFF3 norm_off3_s MID_FAST VDD GND enable_driver
xdrive_norm_off4 NORM_OFF4 norm_off4_s MID_FAST VDD GND enable_driver
xdrive_hs_tie_on HS_TIE_ON hs_tie_on_s GND VDD GND enable_driver
xdrive_ls_hold LS_HOLD ls_hold_s GND VDD GND enable_driver
xdrive_ls_slow_off LS_SLOW_OFF ls_slow_off_s GND VDD GND enable_driver

* High-side drive
xcore GH SW AVIN VDD GND ihs nbias ival ABOVE_TOP
+ pre_on0_s pre_on1_s pre_on2_s pre_on3_s pre_on4_s norm_on0_s norm_on1_s norm_on2_s norm_on3_s norm_on4_s
+ pre_off0_s pre_off1_s pre_off2_s pre_off3_s pre_off4_s norm_off0_s norm_off1_s norm_off2_s norm_off3_s norm_off4_s
+ PRE_DUMP HS_PRE_ARM HS_NORM_ARM hs_core

* Ties and their level shifters
xshift_tie_off tie_off_n gh_pullup_g gh_pullup_gb AVIN VDD GND level_shifter
xshift_ls_tie LS_TIE_ON ls_tie_h ls_tie_g AVIN VDD GND level_shifter
xshift_ls_slow LS_SLOW_ON ls_slow_h ls_slow_on_g AVIN VDD GND level_shifter
xties GH GL PVIN AVIN VDD GND PGND hs_tie_on_s HS_TIE_OFF tie_off_n gh_pullup_g ls_tie_g ls_hold_s tie_switches

* Low-side drive
* The fast approach's gate takes the logic's edge directly, the slow discharge its slewed copy.
xlow GL AVIN VDD GND ils nbias ls_slow_off_s LS_SLOW_OFF ls_slow_on_g ls_segments

* Valley current, held while the low side is tied on
xvalley SW GL PGND AVIN VDD GND nbias LS_TIE_ON ival valley_sense

* Gate and node sensing
xdead GH GL AVIN VDD GND GL_BELOW GL_ABOVE GH_HIGH dead_time
xdiv SW AVIN VDD GND MID_FAST swdiv ref_mid ref_top ref_neg nbias swtop ref_low sense_divider
xcneg ref_neg swdiv SW_NEG VDD GND nbias AVIN node_comparator
xclow swdiv ref_low ABOVE_LOW VDD GND nbias AVIN node_comparator
xcmid swdiv ref_mid ABOVE_MID VDD GND nbias AVIN node_comparator
xchigh swtop ref_top ABOVE_HIGH VDD GND nbias AVIN node_comparator

* Wire estimates
* GH and GL run the length of the switch arrays.
cw_gh GH GND 0.5p
cw_gl GL GND 0.3p
cw_sw SW GND 1p
cw_nbias nbias GND 50f
cw_ihs ihs GND 50f
cw_ils ils GND 50f
cw_ival ival GND 20f
.ends edge_driver
