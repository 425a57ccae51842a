* Gate-state detectors for the dead time

* Comparator, PMOS input, OUT high when INP is below INM
.subckt dead_time_comp VDD GND PB INP INM OUT
* 40 uA tail, four times the bias branch
XMPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* wide pair, so the tail keeps some headroom at VDD 1.62 V and -40 C
XMP1 D1 INM TAIL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 D2 INP TAIL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror load
XMN1 D1 D1 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 D2 D1 GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two inverters restore full logic levels
XMP3 E D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 E D2 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMP4 OUT E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 OUT E GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_d2 D2 GND 5f $ wire estimate
cw_e E GND 5f $ wire estimate
.ends dead_time_comp

.subckt dead_time GH GL AVIN VDD GND GL_BELOW GL_ABOVE GH_HIGH
* local bias, about 10 uA
XRB VDD NB GND sky130_fd_pr__res_high_po w=1 l=280
XMNB NB NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB2 PB NB GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gl_below: GL against 0.22 VDD
* The pass device clips GL at VDD - Vth so that the thin input gates never see AVIN.
XMNP GLS VDD GL GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL1 VDD REFL GND sky130_fd_pr__res_high_po w=1 l=1072
XRL2 REFL GND GND sky130_fd_pr__res_high_po w=1 l=306
XCL REFL GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCMPL VDD GND PB GLS REFL GL_BELOW dead_time_comp

* gh_high: AVIN - GH against 0.357 VDD
* Both dividers scale by 0.07, low enough for the PMOS inputs. The GH side also takes VDD through XRG5 to XRG7,
* so the comparator trips at GH = AVIN - 0.357 VDD. The 3.3 Mohm top legs keep the AVIN current of both dividers
* under 3 uA, and the MIM capacitors hold the ratio while GH moves.
XRG1 GH G1 GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRG2 G1 G2 GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRG3 G2 GT GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRG4 GT GND GND sky130_fd_pr__res_high_po w=0.35 l=256
XRG5 VDD G3 GND sky130_fd_pr__res_high_po w=0.35 l=3085
XRG6 G3 G4 GND sky130_fd_pr__res_high_po w=0.35 l=3085
XRG7 G4 GT GND sky130_fd_pr__res_high_po w=0.35 l=3085
XCG1 GH GT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCG2 GT GND sky130_fd_pr__cap_mim_m3_1 w=26 l=25

* AVIN reference, the same divider with its VDD leg grounded
XRA1 AVIN A1 GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRA2 A1 A2 GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRA3 A2 AT GND sky130_fd_pr__res_high_po w=0.35 l=1100
XRA4 AT GND GND sky130_fd_pr__res_high_po w=0.35 l=256
XRA5 GND A3 GND sky130_fd_pr__res_high_po w=0.35 l=3085
XRA6 A3 A4 GND sky130_fd_pr__res_high_po w=0.35 l=3085
XRA7 A4 AT GND sky130_fd_pr__res_high_po w=0.35 l=3085
XCA1 AVIN AT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCA2 AT GND sky130_fd_pr__cap_mim_m3_1 w=26 l=25
XCMPH VDD GND PB AT GT GH_HIGH dead_time_comp

* gl_above: skewed inverter from AVIN
* A weak stacked pull-down puts the trip at 0.53 to 0.67 AVIN over the corners and 3 to 5 V.
XMPA GLN GL AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNA1 GLN GL GLM GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA2 GLM GL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* down-shift, thick devices on VDD so that the gate takes AVIN
XMPD GLD GLN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND GLD GLN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE GLE GLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE GLE GLD GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMPF GL_ABOVE GLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNF GL_ABOVE GLE GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_pb PB GND 5f $ wire estimate
cw_gls GLS GND 5f $ wire estimate
cw_gln GLN GND 5f $ wire estimate
cw_gld GLD GND 5f $ wire estimate
cw_gl GL GND 20f $ wire estimate
cw_gh GH GND 20f $ wire estimate
.ends dead_time
