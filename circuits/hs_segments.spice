* High-side gate drive: binary current segments on GH
.subckt hs_segments GH AVIN VDD GND IHS NBIAS
+ PRE_ON0 PRE_ON1 PRE_ON2 PRE_ON3 PRE_ON4 NORM_ON0 NORM_ON1 NORM_ON2 NORM_ON3 NORM_ON4
+ PRE_OFF0 PRE_OFF1 PRE_OFF2 PRE_OFF3 PRE_OFF4 NORM_OFF0 NORM_OFF1 NORM_OFF2 NORM_OFF3 NORM_OFF4
+ PRE_DUMP PRE_ARM NORM_ARM

* Reference diode, IHS = 5 uA/V x AVIN
* A unit below is 8 of these, so one unit sinks 40 uA/V x AVIN (160 uA at 4 V).
XMREF IHS IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ihs IHS GND 30f

* Normal-charge sinks, weights 1 2 4 8 16 units
* unit W 8 L 1 matches the reference at ratio 8; cascode 20 um a unit keeps its source above 0.5 V at VDD 1.62 V
XMN0 nn0 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN1 nn1 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN2 nn2 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN3 nn3 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMN4 nn4 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMNC0 GH ngn0 nn0 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNC1 GH ngn1 nn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNC2 GH ngn2 nn2 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNC3 GH ngn3 nn3 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMNC4 GH ngn4 nn4 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=16 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Normal-charge slew, tau about 2.8 ns on every bit with the kit buffer's 1 kohm
* The MIM shrinks as the cascode gate grows so that each bit ramps alike.
XRN0 NORM_ON0 ngn0 GND sky130_fd_pr__res_high_po w=1 l=3
XRN1 NORM_ON1 ngn1 GND sky130_fd_pr__res_high_po w=1 l=3
XRN2 NORM_ON2 ngn2 GND sky130_fd_pr__res_high_po w=1 l=3
XRN3 NORM_ON3 ngn3 GND sky130_fd_pr__res_high_po w=1 l=3
XRN4 NORM_ON4 ngn4 GND sky130_fd_pr__res_high_po w=1 l=3
XCN0 ngn0 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCN1 ngn1 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=23.5
XCN2 ngn2 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=22.5
XCN3 ngn3 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=20.5
XCN4 ngn4 GND sky130_fd_pr__cap_mim_m3_1 w=24 l=16

* Pre-charge sinks, weights 4 8 16 32 64 units
XMP0 np0 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP1 np1 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP2 np2 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=16 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP3 np3 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=32 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP4 np4 IHS GND GND sky130_fd_pr__nfet_01v8 w=8 l=1 m=64 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMPC0 thr ngp0 np0 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPC1 thr ngp1 np1 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPC2 thr ngp2 np2 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=16 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPC3 thr ngp3 np3 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=32 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMPC4 thr ngp4 np4 GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=64 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Pre-charge slew, tau about 2 ns with the kit buffer
XRP0 PRE_ON0 ngp0 GND sky130_fd_pr__res_high_po w=1 l=1
XRP1 PRE_ON1 ngp1 GND sky130_fd_pr__res_high_po w=1 l=1
XRP2 PRE_ON2 ngp2 GND sky130_fd_pr__res_high_po w=1 l=1
XRP3 PRE_ON3 ngp3 GND sky130_fd_pr__res_high_po w=1 l=1
XRP4 PRE_ON4 ngp4 GND sky130_fd_pr__res_high_po w=1 l=1
XCP0 ngp0 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=24
XCP1 ngp1 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=22
XCP2 ngp2 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=19
XCP3 ngp3 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=12
XCP4 ngp4 GND sky130_fd_pr__cap_mim_m3_1 w=20 l=2

* Pre-charge throttle
* It shuts off smoothly as GH comes down to the plateau replica, so little pre-charge is left at lift-off.
XMTHL thr tgl GH AVIN sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=220 ps=220
cw_thr thr GND 50f

* Plateau replicas
* rep_low is 1/600 of the power PMOS at 5 uA, just above threshold, because with 5 V across it the
* switch already carries a light valley current at 1.0 V of gate drive. The pre-charge therefore
* stops before any lift-off. rep_high is 1/6000 at 100 uA, that is 0.6 A, over the largest peak
* current, so the pre-discharge stops before the node can start to fall. The 3.2 pF on tgl and tgh
* keep GH from kicking the throttle gates through their Cgs.
XMRA rbias NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMR3 rbias rbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMR1 rep_low rep_low AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMR2 tgl tgl rep_low AVIN sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=220 ps=220
XMRB tgl NBIAS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6 rep_high rep_high AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRC rep_high NBIAS GND GND sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.4 as=6.4 pd=44.6 ps=44.6
XMR4 tgh rbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMR5 tgh tgh rep_high GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCR1 tgl GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCR2 tgh GND sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_rep_low rep_low GND 20f
cw_rep_high rep_high GND 20f

* Discharge references, 1/8 unit each, weights as the sinks
XMDN0 rn0 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 rn1 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 rn2 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN3 rn3 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN4 rn4 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNC0 pdn ngd0 rn0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDNC1 pdn ngd1 rn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDNC2 pdn ngd2 rn2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDNC3 pdn ngd3 rn3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDNC4 pdn ngd4 rn4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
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
* L 0.5 and about 0.8 V overdrive keep it small; GH stays 1.4 V or more below AVIN while it works.
XMDNP pdn pdn AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=48 ps=48
XMDNO GH pdn AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=320 l=0.5 nf=16 ad=46 as=46 pd=360 ps=360
XMDNA pdn NORM_ARM AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
cw_pdn pdn GND 50f

* Pre-discharge references, 1/8 unit each
XMDP0 rp0 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP1 rp1 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 rp2 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP3 rp3 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP4 rp4 IHS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPC0 pdp ngq0 rp0 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDPC1 pdp ngq1 rp1 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDPC2 pdp ngq2 rp2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDPC3 pdp ngq3 rp3 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=32 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMDPC4 pdp ngq4 rp4 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=64 ad=1.16 as=1.16 pd=8.6 ps=8.6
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

* Pre-discharge mirror, throttle and dump
* The NMOS throttle stops the current as GH rises to the plateau replica. The dump steers it to
* ground at mid-edge, so the drop-out needs no level shifter.
XMDPP pdp pdp AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=125 ps=125
XMDPO pxo pdp AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=116 pd=880 ps=880
XMDPA pdp PRE_ARM AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMTHH pxo tgh GH GND sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=440 ps=440
XMDUMP pxo dgate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=125 ps=125
XRDU PRE_DUMP dgate GND sky130_fd_pr__res_high_po w=1 l=3
XCDU dgate GND sky130_fd_pr__cap_mim_m3_1 w=24 l=20
cw_pdp pdp GND 50f
cw_pxo pxo GND 50f

* GH wiring
cw_gh GH GND 100f
.ends hs_segments
