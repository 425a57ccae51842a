* High-side gate drive: binary current segments on GH
.subckt hs_segments GH AVIN VDD GND IHS NBIAS IVAL
+ PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4
+ PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4
+ PRE_DUMP PRE_ARM NORM_ARM FINE_ARM

* Reference diode, IHS = 5 uA/V x AVIN
* A normal-charge unit is 16 of these, 80 uA/V x AVIN (320 uA at 4 V).
XMREF IHS IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Normal-charge sinks, weights 1 2 4 8 16 units
* The cascode is wide so that it works near threshold. Its gate ramp then sets the current
* smoothly from off to the full unit current over about 0.3 V.
XMN0 nn0 IHS GND GND sky130_fd_pr__nfet_01v8 w=16 l=1 m=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 nn1 IHS GND GND sky130_fd_pr__nfet_01v8 w=16 l=1 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 nn2 IHS GND GND sky130_fd_pr__nfet_01v8 w=16 l=1 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 nn3 IHS GND GND sky130_fd_pr__nfet_01v8 w=16 l=1 m=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4 nn4 IHS GND GND sky130_fd_pr__nfet_01v8 w=16 l=1 m=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC0 GH ngn0 nn0 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 m=1 ad=11.6 as=11.6 pd=88 ps=88
XMNC1 GH ngn1 nn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 m=2 ad=11.6 as=11.6 pd=88 ps=88
XMNC2 GH ngn2 nn2 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 m=4 ad=11.6 as=11.6 pd=88 ps=88
XMNC3 GH ngn3 nn3 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 m=8 ad=11.6 as=11.6 pd=88 ps=88
XMNC4 GH ngn4 nn4 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=2 m=16 ad=11.6 as=11.6 pd=88 ps=88

* Normal-charge slew, two RC sections a bit
* Two sections round the start and the end of each step, so the bell has no corner. The second
* MIM shrinks as the cascode gate grows so that every bit ramps alike.
XRN0 NORM_ON0 ngm0 GND sky130_fd_pr__res_high_po w=1 l=3
XRN1 NORM_ON1 ngm1 GND sky130_fd_pr__res_high_po w=1 l=3
XRN2 NORM_ON2 ngm2 GND sky130_fd_pr__res_high_po w=1 l=3
XRN3 NORM_ON3 ngm3 GND sky130_fd_pr__res_high_po w=1 l=3
XRN4 NORM_ON4 ngm4 GND sky130_fd_pr__res_high_po w=1 l=3
XCM0 ngm0 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCM1 ngm1 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCM2 ngm2 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCM3 ngm3 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCM4 ngm4 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRM0 ngm0 ngn0 GND sky130_fd_pr__res_high_po w=1 l=3
XRM1 ngm1 ngn1 GND sky130_fd_pr__res_high_po w=1 l=3
XRM2 ngm2 ngn2 GND sky130_fd_pr__res_high_po w=1 l=3
XRM3 ngm3 ngn3 GND sky130_fd_pr__res_high_po w=1 l=2.8
XRM4 ngm4 ngn4 GND sky130_fd_pr__res_high_po w=1 l=1.5
XCN0 ngn0 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=22
XCN1 ngn1 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=18
XCN2 ngn2 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=11
XCN3 ngn3 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=1
XCN4 ngn4 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=1

* Normal-charge drop-out
* When a bit turns off, its second section is shorted so that the cascode gate follows the first
* section down. The switch shorts ngn to ngm and not to ground. A switch to ground held the gate
* low at ss_cold for the next edge.
XMOP0 nob0 NORM_ON0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP1 nob1 NORM_ON1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP2 nob2 NORM_ON2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP3 nob3 NORM_ON3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP4 nob4 NORM_ON4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON0 nob0 NORM_ON0 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON1 nob1 NORM_ON1 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON2 nob2 NORM_ON2 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON3 nob3 NORM_ON3 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON4 nob4 NORM_ON4 GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOF0 ngn0 nob0 ngm0 GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOF1 ngn1 nob1 ngm1 GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOF2 ngn2 nob2 ngm2 GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOF3 ngn3 nob3 ngm3 GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOF4 ngn4 nob4 ngm4 GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Coarse pre-charge reference, 20 uA
* Fixed and not scaled with AVIN, because the throttle and not the sink sets where the approach stops.
XMPB1 pbias NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB3 ipre pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPREF ipre ipre GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Coarse pre-charge sinks, weights 4 8 16 32 units of 160 uA
XMP0 np0 ipre GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1 np1 ipre GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 np2 ipre GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 np3 ipre GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=32 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC0 thr ngp0 np0 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC1 thr ngp1 np1 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC2 thr ngp2 np2 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPC3 thr ngp3 np3 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=32 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Coarse pre-charge slew, tau about 2 ns with the kit buffer
XRP0 PRE_ON0 ngp0 GND sky130_fd_pr__res_high_po w=1 l=1
XRP1 PRE_ON1 ngp1 GND sky130_fd_pr__res_high_po w=1 l=1
XRP2 PRE_ON2 ngp2 GND sky130_fd_pr__res_high_po w=1 l=1
XRP3 PRE_ON3 ngp3 GND sky130_fd_pr__res_high_po w=1 l=1
XCP0 ngp0 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=24
XCP1 ngp1 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=22
XCP2 ngp2 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=19
XCP3 ngp3 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=12

* Pre-charge throttle
* Five times the replica, so at the replica's current density it passes 25 uA and the coarse
* current dies within about 0.2 V of the plateau replica.
XMTHL thr tgl GH AVIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=145 pd=1100 ps=1100
* Recharges thr to AVIN within about 30 ns after the approach. Left low, thr was charged from GH
* through the throttle during the tie-down. It costs about 0.4 mA only while the pre-charge runs.
XRTHR AVIN thr GND sky130_fd_pr__res_high_po w=0.35 l=10.8

* Plateau replicas
* rep_low is 1/600 of the power PMOS at 5 uA, just above threshold. rep_high is 1/6000 at
* 100 uA, that is 0.6 A, over the largest peak current, so the pre-discharge stops before the
* node can start to fall. The 14 pF on tgl keep the wide throttle's Cgs from kicking its gate.
* Each thin sink sits under a thick cascode with its gate on VDD, so its drain stays under
* VDD whatever AVIN. At 3.0 V and ss_cold tgl is only 0.6 V, so the cascodes are wide enough to
* pass their current in triode there.
XMRA rbias_s NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRAC rbias VDD rbias_s GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 rbias rbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR1 rep_low rep_low AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2 tgl tgl rep_low AVIN sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=220 ps=220
XMRB tgl_s NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBC tgl VDD tgl_s GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6 rep_high rep_high AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC rep_high_s NBIAS GND GND sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMRCC rep_high VDD rep_high_s GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR4 tgh rbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR5 tgh tgh rep_high GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCR1 tgl GND sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCR1B tgl GND sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XCR2 tgh GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Fine approach, bit 4 of the pre-charge
* It pulls GH with 50 times the error current, the held valley current less the switch current
* and a 30 uA droop, so it stops by itself before the switch carries the valley current.
* Valley copy, 1:1 from the held sink on IVAL
XMV IVAL IVAL AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMV2 err IVAL AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Switch-current sense, 1/1500 of the power PMOS
* Its cascode is gated by the fine arm, so the sense draws nothing outside the approach. The
* sense is scaled 1/1500 against the valley copy's 1/2400, which leaves the approach stopping
* near 60% of the valley current.
XMHS hsd GH AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHE hsd FINE_ARM hsn GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHD hsn hsn GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHM err hsn GND GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Droop, 30 uA
XMDR err NBIAS GND GND sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Error mirror, gain 50
* Short devices, so the error node stays fast at a few uA.
XMEE err err GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEF nf err GND GND sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEC GH nfg nf GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Fine enable slew, tau about 2 ns with the kit buffer
XRFG PRE_ON4 nfg GND sky130_fd_pr__res_high_po w=1 l=1
XCFG nfg GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Discharge references, 1/8 unit each, weights as the sinks
XMDN0 rn0 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 rn1 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 rn2 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN3 rn3 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN4 rn4 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNC0 pdn ngd0 rn0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNC1 pdn ngd1 rn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNC2 pdn ngd2 rn2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNC3 pdn ngd3 rn3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDNC4 pdn ngd4 rn4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRD0 NORM_OFF0 ngd0 GND sky130_fd_pr__res_high_po w=1 l=3
XRD1 NORM_OFF1 ngd1 GND sky130_fd_pr__res_high_po w=1 l=3
XRD2 NORM_OFF2 ngd2 GND sky130_fd_pr__res_high_po w=1 l=3
XRD3 NORM_OFF3 ngd3 GND sky130_fd_pr__res_high_po w=1 l=3
XRD4 NORM_OFF4 ngd4 GND sky130_fd_pr__res_high_po w=1 l=3
XCD0 ngd0 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCD1 ngd1 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCD2 ngd2 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCD3 ngd3 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=23.5
XCD4 ngd4 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=23

* Normal-discharge mirror from AVIN, ratio 8
* L 0.5 and about 0.8 V overdrive keep it small. GH stays 1.4 V or more below AVIN while it works.
XMDNP pdn pdn AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44 ps=44
XMDNO GH pdn AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=16 ad=46.4 as=46.4 pd=352 ps=352
XMDNA pdn NORM_ARM AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pre-discharge references, 1/8 unit each
XMDP0 rp0 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP1 rp1 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 rp2 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP3 rp3 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP4 rp4 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPC0 pdp ngq0 rp0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDPC1 pdp ngq1 rp1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDPC2 pdp ngq2 rp2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDPC3 pdp ngq3 rp3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDPC4 pdp ngq4 rp4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ0 PRE_OFF0 ngq0 GND sky130_fd_pr__res_high_po w=1 l=1
XRQ1 PRE_OFF1 ngq1 GND sky130_fd_pr__res_high_po w=1 l=1
XRQ2 PRE_OFF2 ngq2 GND sky130_fd_pr__res_high_po w=1 l=1
XRQ3 PRE_OFF3 ngq3 GND sky130_fd_pr__res_high_po w=1 l=1
XRQ4 PRE_OFF4 ngq4 GND sky130_fd_pr__res_high_po w=1 l=1
XCQ0 ngq0 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=24
XCQ1 ngq1 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=24
XCQ2 ngq2 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=23
XCQ3 ngq3 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=22
XCQ4 ngq4 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Pre-discharge dump
* At mid-edge it pulls the reference cascode gates down, so the mirror stops within a
* nanosecond. It acts on the references only. The earlier dump on the mirror output pulled
* GH down through the throttle.
XMQD0 ngq0 PRE_DUMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD1 ngq1 PRE_DUMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD2 ngq2 PRE_DUMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD3 ngq3 PRE_DUMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD4 ngq4 PRE_DUMP GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pre-discharge mirror and throttle
* The NMOS throttle stops the current as GH rises to the plateau replica.
XMDPP pdp pdp AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=110 ps=110
XMDPO pxo pdp AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=116 pd=880 ps=880
XMDPA pdp PRE_ARM AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTHH pxo tgh GH GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=440 ps=440
.ends hs_segments
