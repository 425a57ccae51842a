* Continuous-time node comparator with output-steered hysteresis
.subckt node_comparator INP INN OUT VDD GND NBIAS

* bias mirrors
XM_BIAS_N PBIAS NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5 rather than 1 on the PMOS side to save about 60 mV of tail headroom at ss and -40 C
XM_BIAS_P PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 uA tail
XM_TAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* L 0.25 because the threshold of pfet_01v8 rises by about 0.2 V from L 0.15 to L 1 at ss and -40 C
XM_IN_P LEFT INP TAIL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XM_IN_N RIGHT INN TAIL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* diode loads, gain about 1.5 and a fast pole
XM_LOAD_L LEFT LEFT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_LOAD_R RIGHT RIGHT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, mirror of the loads
XM_STAGE_L MIRROR LEFT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_STAGE_R STAGE2 RIGHT GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_MIRROR_IN MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_MIRROR_OUT STAGE2 MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* push-pull third stage
* Its PMOS copies the mirror and its NMOS copies the left load, both at twice the size,
* so at balance it sits at its own switching point at every corner.
XM_PUSH OUT1 STAGE2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM_PULL OUT1 LEFT GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
XM_INV_P OUT_B OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_INV_N OUT_B OUT1 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_OUT_P OUT OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_OUT_N OUT OUT_B GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis
* About 2 uA is pulled from the load on the winning side, which moves the threshold by about 6 mV each way.
* Steering by OUT and OUT_B rather than by STAGE2 keeps the two trip points symmetric at ss and -40 C.
XM_HYST_SINK HYST NBIAS GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XM_HYST_L LEFT OUT HYST GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_HYST_R RIGHT OUT_B HYST GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cw_pbias PBIAS GND 5f
cw_tail TAIL GND 5f
cw_left LEFT GND 5f
cw_right RIGHT GND 5f
cw_mirror MIRROR GND 5f
cw_stage2 STAGE2 GND 5f
cw_out1 OUT1 GND 5f
cw_out_b OUT_B GND 5f
cw_hyst HYST GND 5f
.ends node_comparator
