* Valley-current sense: low-side sense unit, sample and hold, held sink of I_valley/2400
* AVIN is not used inside; the port stays for the core's hookup.
.subckt valley_sense SW GL PGND AVIN VDD GND NBIAS SAMPLE IVAL

* Sense unit
* Four unit fingers of the low side in series carry 1/2400 of its current at the same drop
* (1/2395 to 1/2330 from 67 to 315 mA). Each has the finger width and length of the low side,
* so narrow-width effects cancel.
XMS1 sn1 GL SW PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 sn2 GL sn1 PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 sn3 GL sn2 PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS4 X GL sn3 PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias from the reference
* 1:1 copy of the 10 uA reference diode
XMNB pb NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10 uA loads, long so that their mismatch stays near 0.1 mV at the input
XMP1 ng pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 d2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 40 uA for the second stage, which drives the 0.5 pF of the hold side
XMP3 o pb VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Common-gate input pair, 10 uA each
* 160 um2 each keeps the pair offset near 0.4 mV (one sigma), against 15 mV across the low side
* at 67 mA. Below about 10 uA the pair's own transit time limits the loop.
XM1 ng ng PGND GND sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 d2 ng X GND sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ng is held to PGND, so that X moves only M2's source and not its gate through Cgs
XCNG ng PGND sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Second stage, Miller compensated
* M3 runs near the current density of M1, so d2 balances close to the level of ng. L 0.5 keeps
* its gate, which loads d2, small.
XM3 o d2 GND GND sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 128 fF and 6.5 kohm give 16 to 43 MHz and 58 degrees or more over corners and load
XCC o cz sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRZ cz d2 GND sky130_fd_pr__res_high_po w=1 l=20

* Sampling switch and hold
* Low-Vt halves, because at ss, -40 C and VDD 1.62 V a standard pair is nearly off with the gate
* near 0.9 V, and its resistance with the hold capacitor made the loop ring.
* W 3 keeps the switch pole out of the loop, and the dummies below take back its charge.
XMTN o SAMPLE h GND sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMTP o sb h VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The hold capacitor sits across gate and source, so source switching and PGND bounce leave Vgs
* alone. 0.4 pF holds the residual charge step under 0.7 uA.
XCH h sh sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* Half-size dummies on the held side take back the charge of the sampling switch as it opens.
XMDN h sb h GND sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMDP h sd h VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Power-up state
* An off device across gate and source outleaks the sampling switch, so before the first sample
* the held gate sits at its source and IVAL carries only the bias return. It costs about 0.2% of
* droop in 200 ns at ff and 125 C.
XMLK h sh sh GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Held sink
* The same device carries the sense current while sampling and IVAL while holding, so no mirror
* sits in the path, and its threshold does not matter: low-Vt buys gate headroom at VDD 1.62 V.
* W 30 leaves the gate under 1.1 V at 131 uA and ss, -40 C.
XMH dh h sh GND sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* The 2 kohm degeneration evens out the loop gain over the load range and divides droop and
* charge injection by about three.
XRDEG sh s GND sky130_fd_pr__res_high_po w=1 l=6
* The cascode keeps the thin-oxide sink under VDD with IVAL up to 4 V.
XMCAS IVAL VDD dh GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Bias return
* M2 pushes its 10 uA into the sense unit, so a copy of its load is added back under the cascode.
XMP4 nc pb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4 nc nc GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 dh nc GND GND sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source steering
* Equal switches, so the source sits at the same level in both phases; W 10 drops about 10 mV at 131 uA.
XMSA s sd X GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSB s sb PGND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* X clamp
* It holds X at PGND while SW swings, and lets go 1 to 4 ns after SAMPLE rises (the long pull-down
* and the 50 fF on sc), so that the loop does not see SW still on its way up from the diode level.
XMSC X sc PGND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIPC sc SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINC sc SAMPLE GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSC sc GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Second-stage reset
* While holding, the second stage is closed on itself, so its output waits near the held gate
* level instead of at a rail and the next sample starts without a kick.
XMSD o rs d2 GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Phase logic
* sb turns the source to PGND before sd releases it from X, so the source never floats. The reset
* rs = NOR(SAMPLE, sd) opens as SAMPLE rises and closes only once the sampling switch is open.
XMIP1 sb SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 sb SAMPLE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP2 sd sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 sd sb GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP3 rsp sd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP4 rs SAMPLE rsp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN3 rs sd GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIN4 rs SAMPLE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire estimates
cw_x X GND 20f
cw_s s GND 10f
cw_sh sh GND 5f
cw_cz cz GND 2f
cw_h h GND 5f
cw_o o GND 5f
cw_d2 d2 GND 5f
cw_ng ng GND 5f
cw_pb pb GND 5f
cw_dh dh GND 5f
cw_nc nc GND 5f
cw_sb sb GND 5f
cw_sd sd GND 5f
cw_rs rs GND 5f
cw_rsp rsp GND 2f
cw_sc sc GND 5f
cw_sn1 sn1 GND 2f
cw_sn2 sn2 GND 2f
cw_sn3 sn3 GND 2f
.ends valley_sense
