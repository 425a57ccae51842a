* Switching-node sense divider, VIN threshold ladders and the sw_neg reference
.subckt sense_divider SW AVIN VDD GND MID_FAST SWDIV REF_MID REF_TOP REF_NEG NBIAS SWTOP REF_LOW

* node string
* SWDIV = 0.7 SW + 0.2 AVIN and SWTOP = 0.643 SWDIV. The AVIN lift keeps REF_NEG above the
* headroom of its sink while the mid taps stay plain fractions of AVIN.
XR_NODE SW SWDIV GND sky130_fd_pr__res_high_po w=0.35 l=160.8
XR_LIFT AVIN SWDIV GND sky130_fd_pr__res_high_po w=0.35 l=565.4
XR_UPPER SWDIV SWTOP GND sky130_fd_pr__res_high_po w=0.35 l=403.6
XR_LOWER SWTOP GND GND sky130_fd_pr__res_high_po w=0.35 l=727.2

* compensation
* At high frequency SWDIV and SWTOP are capacitive dividers of SW. The lift leg has no
* capacitor, so AVIN and GND are alike for SW edges, and the capacitors below SWDIV and SWTOP
* are set with the resistor bodies and the comparator inputs counted in.
* 1.2 pF on SW. Less lets the two comparator inputs on SWDIV, 5 to 19 fF each with their
* state, move the ratio by more than 2% at the corners.
XC_NODE SW SWDIV sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8
XC_UPPER SWDIV SWTOP sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XC_LOWER SWTOP GND sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* sw_neg reference
* A copy of the node string with its SW end grounded, less the current of the sink below.
* REF_NEG = 0.2 AVIN - 0.7 I R, so sw_neg trips at SW = -I R with R the copy of XR_NODE,
* whatever the input voltage. The copy is scaled to 0.955 of the string, which puts the
* trip at -0.315 V, the middle of what the res_high_po corners leave in -0.45 to -0.2 V.
XR_REF_NODE REF_NEG GND GND sky130_fd_pr__res_high_po w=0.35 l=153.6
XR_REF_LIFT AVIN REF_NEG GND sky130_fd_pr__res_high_po w=0.35 l=539.9
XR_REF_UPPER REF_NEG REF_FOOT GND sky130_fd_pr__res_high_po w=0.35 l=385.4
XR_REF_LOWER REF_FOOT GND GND sky130_fd_pr__res_high_po w=0.35 l=694.4
* filter, about 0.25 us
* Large, so the comparator's kickback moves REF_NEG by a few mV only.
XC_REF_NEG REF_NEG GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* reference sink, 2.05 uA
* Four copies of the reference diode in series carry a quarter of its current with the same
* short-channel behaviour. Separate instances, so their mismatch averages.
XM_SINK_1 REF_NEG NBIAS SINK_1 GND sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_SINK_2 SINK_1 NBIAS SINK_2 GND sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_SINK_3 SINK_2 NBIAS SINK_3 GND sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_SINK_4 SINK_3 NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold ladder
* Fractions of AVIN that SWDIV and SWTOP reach with the node at 0.12, 0.3, 0.4 and 0.8 VIN:
* 0.284, 0.41, 0.48 and 0.4886. One string of 2 Mohm, about 2.5 uA at 5.0 V.
XR_LADDER_TOP AVIN REF_TOP GND sky130_fd_pr__res_high_po w=0.35 l=1027.1
XR_LADDER_GAP REF_TOP MID_SLOW GND sky130_fd_pr__res_high_po w=0.35 l=16.3
XR_LADDER_MID MID_SLOW MID_FAST_TAP GND sky130_fd_pr__res_high_po w=0.35 l=139.7
XR_LADDER_FOOT MID_FAST_TAP REF_LOW GND sky130_fd_pr__res_high_po w=0.35 l=253.3
XR_LADDER_LOW REF_LOW GND GND sky130_fd_pr__res_high_po w=0.35 l=569.8
* tap filters
* Large, so neither the charge of REF_MID when the mode changes nor the comparators'
* kickback moves a tap by more than about 5 mV.
XC_TOP REF_TOP GND sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC_MID_SLOW MID_SLOW GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XC_MID_FAST MID_FAST_TAP GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XC_LOW REF_LOW GND sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* mid tap select
* The taps sit at 1.2 to 2.4 V, above VDD, so thick NMOS passes are driven to AVIN by a
* small cross-coupled level shifter.
XM_SELECT_P MID_SLOW_EN MID_FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_SELECT_N MID_SLOW_EN MID_FAST GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_SHIFT_FAST_N GATE_SLOW MID_FAST GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_SHIFT_SLOW_N GATE_FAST MID_SLOW_EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_SHIFT_FAST_P GATE_SLOW GATE_FAST AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_SHIFT_SLOW_P GATE_FAST GATE_SLOW AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_PASS_SLOW MID_SLOW GATE_SLOW REF_MID GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM_PASS_FAST MID_FAST_TAP GATE_FAST REF_MID GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_swdiv SWDIV GND 40f
cw_swtop SWTOP GND 20f
cw_ref_neg REF_NEG GND 20f
cw_ref_foot REF_FOOT GND 5f
cw_ref_mid REF_MID GND 20f
cw_ref_top REF_TOP GND 20f
cw_ref_low REF_LOW GND 20f
cw_mid_slow MID_SLOW GND 5f
cw_mid_fast_tap MID_FAST_TAP GND 5f
cw_mid_slow_en MID_SLOW_EN GND 5f
cw_gate_slow GATE_SLOW GND 5f
cw_gate_fast GATE_FAST GND 5f
cw_sink_1 SINK_1 GND 2f
cw_sink_2 SINK_2 GND 2f
cw_sink_3 SINK_3 GND 2f
.ends sense_divider
