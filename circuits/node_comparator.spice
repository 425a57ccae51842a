* Continuous-time node comparator, thick-oxide input stage on AVIN
.subckt node_comparator INP INN OUT VDD GND NBIAS AVIN

* AVIN bias, 2.5 uA
* The thin mirror device sits under a thick cascode, so it never sees AVIN.
XM_BIAS_N BIAS_C NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_BIAS_C PBIAS VDD BIAS_C GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_BIAS_P PBIAS PBIAS AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA tail, the most the AVIN share of the power allows at 5.0 V
XM_TAIL TAIL PBIAS AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Thick gates take the divided node from -0.5 V to VIN, and the pair keeps its tail in
* saturation up to 1.45 V at the inputs with AVIN at 3.0 V. Body on the tail, so no body effect.
* W 20 for a pair offset of about 5 mV (1 sigma).
XM_IN_P LEFT INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16
XM_IN_N RIGHT INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=10.58 ps=21.16

* diode loads
* Low threshold for speed at ss and -40 C. The first stage has a gain near one, so the loads and
* the second stage count fully in the offset, and the area is set by that.
XM_LOAD_L LEFT LEFT GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_LOAD_R RIGHT RIGHT GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDD bias, 2.5 uA
XM_VBIAS_N VBIAS NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_VBIAS_P VBIAS VBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* keep-alive, 12.5 uA into each load
* It is larger than the hysteresis current, so the losing load keeps about 4 uA and recovers
* quickly when the input comes back.
* W 8 against the W 1 diode gives 5 times its current, because the narrow diode has the higher threshold.
XM_KEEP_L LEFT VBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XM_KEEP_R RIGHT VBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* STAGE2 is pulled down by a copy of the left load and up by the right load through the
* low-threshold PMOS mirror. It is high when INP is above INN.
XM_STAGE_R MIRROR RIGHT GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_MIRROR_IN MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two separate units each side, so that their mismatch averages as it will on silicon.
XM_MIRROR_OUT_1 STAGE2 MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_MIRROR_OUT_2 STAGE2 MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_STAGE_L_1 STAGE2 LEFT GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_STAGE_L_2 STAGE2 LEFT GND GND sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters, sized for an inv_1 and 20 fF of wire
XM_INV_P OUT_B STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_INV_N OUT_B STAGE2 GND GND sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XM_OUT_P OUT OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
XM_OUT_N OUT OUT_B GND GND sky130_fd_pr__nfet_01v8 w=3 l=0.15
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* hysteresis, 8.5 uA taken from the losing load
* The left switch is driven by STAGE2 itself and the right one by OUT_B, so the feedback
* starts as soon as STAGE2 moves. Both states have one gate at VDD, which keeps the sink's
* drain at the same level and the two trip points symmetric.
XM_HYST_SINK HYST NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1.7 l=1
+ ad=0.493 as=0.493 pd=3.98 ps=3.98
XM_HYST_L LEFT STAGE2 HYST GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_HYST_R RIGHT OUT_B HYST GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cw_pbias PBIAS GND 5f
cw_bias_c BIAS_C GND 2f
* the tail includes the n-well of the input pair
cw_tail TAIL GND 10f
cw_left LEFT GND 3f
cw_right RIGHT GND 3f
cw_vbias VBIAS GND 5f
cw_mirror MIRROR GND 3f
cw_stage2 STAGE2 GND 3f
cw_out_b OUT_B GND 3f
cw_hyst HYST GND 3f
.ends node_comparator
