* Low-side gate drive: fast approach, slow segments
.subckt ls_segments GL AVIN VDD GND ILS NBIAS LS_SLOW_OFF LS_FAST_OFF LS_SLOW_ON_G

* Reference diode, ILS = 5 uA/V x AVIN
XMREF ILS ILS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_ils ILS GND 20f

* Slow discharge, 100 x ILS (2 mA at 4 V), tau about 2 ns
* At ss_hot and 3.0 V half of this took 40 ns to release the low side.
XMSD sd ILS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSDC GL sdg sd GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRSD LS_SLOW_OFF sdg GND sky130_fd_pr__res_high_po w=1 l=5.5
XCSD sdg GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Fast approach to the clamp
* The PMOS throttle stops GL at the replica level, where the low side still carries the largest valley current.
XMFS fs LS_FAST_OFF GND GND sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=8.7 as=8.7 pd=66 ps=66
XMFT fs ctg GL AVIN sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=8.7 as=8.7 pd=66 ps=66
cw_fs fs GND 20f

* Clamp replica
* The NMOS replica is 1/6000 of the low side at 80 uA, that is 0.48 A in the switch, 50% over
* the largest valley current; ctg sits one throttle threshold below it.
* The sink under the cbias diode has a thick cascode on VDD, so it never sees AVIN.
XMCA cbias_s NBIAS GND GND sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMCAC cbias VDD cbias_s GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB cbias cbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMCC clamp cbias AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMCR clamp clamp GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCT ctg ctg clamp AVIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMCS ctg NBIAS GND GND sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XCCT ctg GND sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Slow charge from AVIN, about 2 mA at 4 V
* Half of this left GL short of AVIN in the middle of the low time at ss_hot and 3.0 V.
* The mirror's sink has a thick cascode on VDD, wide enough for its 150 uA at 5.0 V with VDD at 1.62 V.
XMSR sr_s ILS GND GND sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSRC sr VDD sr_s GND sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP sr sr AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMSO so sr AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=84 ps=84
XMSS GL sog so AVIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=84 ps=84
XRSS LS_SLOW_ON_G sog GND sky130_fd_pr__res_high_po w=1 l=5.5
XCSS sog AVIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_sr sr GND 20f
cw_so so GND 20f
cw_sr_s sr_s GND 5f
cw_cbias_s cbias_s GND 5f

cw_gl GL GND 100f
.ends ls_segments
