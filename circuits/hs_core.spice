* High-side driver core: arm level shifters, GH segment array and triode detector
.include level_shifter.spice
.include hs_segments.spice
.include triode_detector.spice

.subckt hs_core GH SW AVIN VDD GND IHS NBIAS IVAL TOP
+ PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4
+ PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4
+ PRE_DUMP HS_PRE_ARM HS_NORM_ARM
xpre_arm HS_PRE_ARM pre_arm pre_arm_n AVIN VDD GND level_shifter
xnorm_arm HS_NORM_ARM norm_arm norm_arm_n AVIN VDD GND level_shifter
xfine_arm PRE_ON4 fine_arm fine_arm_n AVIN VDD GND level_shifter
xseg GH AVIN VDD GND IHS NBIAS IVAL
+ PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4
+ PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4
+ PRE_DUMP pre_arm norm_arm fine_arm hs_segments
xtop SW GH AVIN VDD GND NBIAS TOP triode_detector
.ends hs_core
