* Gate ties and bleeders for GH and GL
.subckt tie_switches GH GL PVIN AVIN VDD GND PGND HS_TIE_ON HS_TIE_OFF HS_TIE_OFF_N GH_PULLUP_G LS_TIE_G LS_HOLD

* Tie-up, GH to ground, tau about 2 ns
* W 200 holds GH near 0 V against the low-side edges once the edge has landed.
XRTU HS_TIE_ON tug GND sky130_fd_pr__res_high_po w=1 l=3
XCTU tug GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMTU GH tug GND GND sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=220 ps=220

* Tie-down, GH to AVIN
* The level shifter behind HS_TIE_OFF_N powers up with its output low, so the input is
* inverted here and the PMOS is on whenever the logic is unpowered.
XMIP HS_TIE_OFF_N HS_TIE_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMIN HS_TIE_OFF_N HS_TIE_OFF GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTD GH_PULLUP_G tdg GND sky130_fd_pr__res_high_po w=1 l=5.5
XCTD tdg AVIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMTD GH tdg AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=220 ps=220

* Low-side tie to AVIN, slewed
XRLT LS_TIE_G ltg GND sky130_fd_pr__res_high_po w=1 l=5.5
XCLT ltg AVIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMLT GL ltg AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=14.5 as=14.5 pd=110 ps=110

* Hold-off clamp, GL to ground, slewed
* W 100 keeps GL under 0.1 V while the high-side edge couples 1.5 mA through the low-side Cgd.
XRLH LS_HOLD lhg GND sky130_fd_pr__res_high_po w=1 l=5.5
XCLH lhg GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMLH GL lhg GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=14.5 as=14.5 pd=110 ps=110

* Bleeders
* They hold both switches off when no supply drives the ties (GH to PVIN about 200 kohm, GL to PGND about 100 kohm).
XRBH GH PVIN GND sky130_fd_pr__res_high_po w=0.35 l=215
XRBL GL PGND GND sky130_fd_pr__res_high_po w=0.35 l=107

cw_tug tug GND 20f
cw_tdg tdg GND 20f
.ends tie_switches
