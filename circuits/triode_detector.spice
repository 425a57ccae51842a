* Triode detector: TOP rises as the high-side switch enters triode
.subckt triode_detector SW GH AVIN VDD GND NBIAS TOP

* Gate level less 0.5 V
* 5 uA through 100 kohm. The MIM carries GH's edges across the resistor.
XROF GH gsh GND sky130_fd_pr__res_high_po w=0.35 l=108
XCOF GH gsh sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMOS gsh nb5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 5 uA bias
XMBQ nb5p NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP nb5p nb5p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBS nb5 nb5p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD nb5 nb5 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Node sense
* The sense PMOS conducts once SW is a threshold above GH less 0.5 V, which is where the
* switch leaves saturation with about 0.5 V to spare. The cascode keeps SW off the thin devices.
XMTS trd gsh SW AVIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTC trd VDD tr GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA threshold
XMTK tr NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output
* The first stage has a 5 uA load so that it trips near the NMOS threshold.
XMTN trb tr GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP trb nb5p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN TOP trb GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP TOP trb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends triode_detector
