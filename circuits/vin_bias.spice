* VIN-proportional segment bias, Iu = AVIN/(10 R)

* Error amplifier, PMOS input, VDD domain
.subckt vin_bias_amp VDD GND NBIAS INP INN GATE
* bias from the reference
XMNB PB NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA tail
XMPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide pair keeps the tail in saturation with 0.5 V at the inputs and VDD at 1.62 V
XMP1 D1 INN TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 O1 INP TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 D1 D1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 O1 D1 GND GND sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, 20 uA
* four times the load device at four times its current, so no systematic offset
XMN5 GATE O1 GND GND sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP6 GATE PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation with nulling resistor
XRZ O1 CZ GND sky130_fd_pr__res_high_po w=1 l=30
XCC CZ GATE sky130_fd_pr__cap_mim_m3_1 w=15 l=15

cw_pb PB GND 5f $ wire estimate
cw_o1 O1 GND 5f $ wire estimate
cw_gate GATE GND 20f $ wire estimate
.ends vin_bias_amp

* Follower, divider, R and the AVIN mirror
.subckt vin_bias_core AVIN GND IREF NBIAS TAP X GATE IHS ILS
* reference diode, fed through a short strap from the pad
XRIN IREF NBIAS GND sky130_fd_pr__res_high_po w=1 l=5
XMNREF NBIAS NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps comparator kickback off NBIAS
XCNB NBIAS GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* AVIN/10 divider, ten equal units
XRD1 AVIN N1 GND sky130_fd_pr__res_high_po w=1 l=137
XRD2 N1 N2 GND sky130_fd_pr__res_high_po w=1 l=137
XRD3 N2 N3 GND sky130_fd_pr__res_high_po w=1 l=137
XRD4 N3 N4 GND sky130_fd_pr__res_high_po w=1 l=137
XRD5 N4 N5 GND sky130_fd_pr__res_high_po w=1 l=137
XRD6 N5 N6 GND sky130_fd_pr__res_high_po w=1 l=137
XRD7 N6 N7 GND sky130_fd_pr__res_high_po w=1 l=137
XRD8 N7 N8 GND sky130_fd_pr__res_high_po w=1 l=137
XRD9 N8 TAP GND sky130_fd_pr__res_high_po w=1 l=137
XRD10 TAP GND GND sky130_fd_pr__res_high_po w=1 l=137

* follower in its own p-well, body tied to the source
* W 100 keeps the gate under 1.45 V at ss, -40 C and AVIN 5 V, inside the amplifier's swing at VDD 1.62 V
XMF CASC GATE X X sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
* R = 20 kohm
XRR X GND GND sky130_fd_pr__res_high_po w=1 l=60.4

* PMOS mirror from AVIN with self-biased cascode
* RSB drops 0.24 to 0.4 V, which holds the mirror devices in saturation from 15 to 25 uA
XMP1 B1 B AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 B CASC B1 AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRSB B CASC GND sky130_fd_pr__res_high_po w=1 l=48
XMP3 H1 B AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 IHS CASC H1 AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP5 L1 B AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP6 ILS CASC L1 AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

cw_x X GND 5f $ wire estimate
cw_tap TAP GND 5f $ wire estimate
cw_b B GND 5f $ wire estimate
cw_casc CASC GND 5f $ wire estimate
cw_nbias NBIAS GND 30f $ wire estimate
cw_ihs IHS GND 30f $ wire estimate
cw_ils ILS GND 30f $ wire estimate
.ends vin_bias_core

.subckt vin_bias AVIN VDD GND IREF IHS ILS NBIAS
* split at the feedback net so that the loop testbench can open it
XAMP VDD GND NBIAS TAP X GATE vin_bias_amp
XCORE AVIN GND IREF NBIAS TAP X GATE IHS ILS vin_bias_core
.ends vin_bias
