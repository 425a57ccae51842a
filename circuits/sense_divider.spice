* Switching-node sense divider with VIN threshold taps
.subckt sense_divider SW AVIN VDD GND MID_FAST SWDIV REF_MID REF_TOP REF_NEG

* node leg, about 1/14
* The ratio is held low because pfet_01v8 needs about 1.2 V of gate drive at ss and -40 C,
* so the comparator inputs must stay under about 0.4 V at VDD 1.62 V.
* narrow poly keeps the substrate capacitance of the long arm under 30 fF
XR_NODE_TOP SW SWDIV GND sky130_fd_pr__res_high_po w=0.35 l=785.5
XR_NODE_FOOT SWDIV FOOT GND sky130_fd_pr__res_high_po w=0.35 l=59.34
XC_NODE_TOP SW SWDIV sky130_fd_pr__cap_mim_m3_1 w=12 l=9.63
XC_NODE_FOOT SWDIV FOOT sky130_fd_pr__cap_mim_m3_1 w=40 l=37.5

* VDD lift on SWDIV
* About 25 mV from VDD lets the -0.35 V threshold come from a tap just under the foot.
* Four segments keep its substrate capacitance spread along the arm instead of on SWDIV.
XR_LIFT_1 VDD LIFT_A GND sky130_fd_pr__res_high_po w=0.35 l=1040.8
XR_LIFT_2 LIFT_A LIFT_B GND sky130_fd_pr__res_high_po w=0.35 l=1040.8
XR_LIFT_3 LIFT_B LIFT_C GND sky130_fd_pr__res_high_po w=0.35 l=1040.8
XR_LIFT_4 LIFT_C SWDIV GND sky130_fd_pr__res_high_po w=0.35 l=1040.8

* VIN ladder
XR_LADDER_TOP AVIN REF_TOP GND sky130_fd_pr__res_high_po w=1 l=753.1
XR_LADDER_SLOW REF_TOP MID_SLOW GND sky130_fd_pr__res_high_po w=1 l=21.74
XR_LADDER_FAST MID_SLOW MID_FAST_TAP GND sky130_fd_pr__res_high_po w=1 l=4.55
XR_LADDER_FOOT MID_FAST_TAP FOOT GND sky130_fd_pr__res_high_po w=1 l=15.39
* matching VDD lift for the mid taps
XR_LIFT_MID VDD MID_FAST_TAP GND sky130_fd_pr__res_high_po w=0.35 l=394.5

* foot and negative tap
* Ten equal units, one above REF_NEG and nine below, give REF_NEG the same foot share as SWDIV.
XR_FOOT_1 FOOT REF_NEG GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_2 REF_NEG FOOT_2 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_3 FOOT_2 FOOT_3 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_4 FOOT_3 FOOT_4 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_5 FOOT_4 FOOT_5 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_6 FOOT_5 FOOT_6 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_7 FOOT_6 FOOT_7 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_8 FOOT_7 FOOT_8 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_9 FOOT_8 FOOT_9 GND sky130_fd_pr__res_high_po w=3 l=1.05
XR_FOOT_10 FOOT_9 GND GND sky130_fd_pr__res_high_po w=3 l=1.05

* foot bypass
* 72 pF against the 2.4 kohm foot gives the same time constant as the node leg. With less,
* the foot stops following SW before the leg capacitors take over, and SWDIV dips 2 to 3% near 1 MHz.
XC_FOOT FOOT GND sky130_fd_pr__cap_mim_m3_1 w=190 l=190

* tap filters
* Every tap is split 9:1 between the foot and ground like SWDIV, so a foot bump moves both comparator inputs alike.
XC_TOP_FOOT REF_TOP FOOT sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XC_TOP_GND REF_TOP GND sky130_fd_pr__cap_mim_m3_1 w=10 l=5.55
XC_SLOW_FOOT MID_SLOW FOOT sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XC_SLOW_GND MID_SLOW GND sky130_fd_pr__cap_mim_m3_1 w=10 l=5.55
XC_FAST_FOOT MID_FAST_TAP FOOT sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XC_FAST_GND MID_FAST_TAP GND sky130_fd_pr__cap_mim_m3_1 w=10 l=5.55
XC_NEG_FOOT REF_NEG FOOT sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XC_NEG_GND REF_NEG GND sky130_fd_pr__cap_mim_m3_1 w=10 l=5.55
XC_MID_FOOT REF_MID FOOT sky130_fd_pr__cap_mim_m3_1 w=10 l=25
XC_MID_GND REF_MID GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5.55

* mid tap select
* both taps sit under 0.3 V, so NMOS passes alone conduct well at VDD 1.62 V
XM_SELECT_P MID_SLOW_EN MID_FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_SELECT_N MID_SLOW_EN MID_FAST GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* pass devices: a few kohm against 50 kohm of tap impedance
XM_PASS_SLOW MID_SLOW MID_SLOW_EN REF_MID GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_PASS_FAST MID_FAST_TAP MID_FAST REF_MID GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_swdiv SWDIV GND 40f
cw_foot FOOT GND 20f
cw_ref_top REF_TOP GND 20f
cw_ref_mid REF_MID GND 20f
cw_ref_neg REF_NEG GND 20f
cw_mid_slow MID_SLOW GND 5f
cw_mid_fast_tap MID_FAST_TAP GND 5f
cw_mid_slow_en MID_SLOW_EN GND 5f
.ends sense_divider
