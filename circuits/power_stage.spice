* Power switches of the buck stage
.subckt power_stage PVIN SW GH GL PGND
* high side: 120 units of 100 um, L 0.5 um for about 0.5 ohm at 3.0 V gate drive
XMP_HS SW GH PVIN PVIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 m=120
+ ad=14.5 as=14.5 pd=62.9 ps=62.9
* low side: 60 units, NMOS mobility gives about half the high-side resistance
XMN_LS SW GL PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 m=60
+ ad=14.5 as=14.5 pd=62.9 ps=62.9
.ends power_stage
