* VDD logic to 0/AVIN level shifter
.subckt level_shifter IN OUT OUTB AVIN VDD GND
* input inverter, VDD domain
* swings the 20 um pull-down gate in about 0.1 ns
XMPI INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI INB IN GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch core, A falls when IN is high
* 20 um so that 1.62 V of gate drive at -40 C overpowers a latch PMOS with 5 V on its gate
XMNA A IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNB B INB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2.5 um is weak enough to lose the fight and still lifts A within 0.3 ns
XMPA A B AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPB B A AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* power-up bias
* With VDD down both pull-downs are off. The keeper and the capacitor set A high as AVIN rises, so OUT powers up low.
* The keeper is long and narrow so that it barely loads B when the latch flips.
XMNK B A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCUP A AVIN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* output inverters from AVIN
* The latch sees only these gates, so it flips fast while the inverters drive the 20 um switch gates.
XMPO OUT A AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNO OUT A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOB OUTB B AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNOB OUTB B GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends level_shifter
