* Enable driver for a slewed segment switch
.subckt enable_driver IN OUT FAST VDD GND

* Input inverters
* Small, so the logic's output cells see a few fF.
XMP1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 mid IN GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5 fast_n FAST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 fast_n FAST GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow legs
* Each leg is a strong switch behind a res_high_po, so the resistor and not the transistor sets
* the slew of the segment's RC. They match a kit buf_2 at typical (about 4.3 kohm up and
* 1.6 kohm down into 1 pF), whose pull-up doubles at ss_cold and 1.62 V.
XMP2 up mid VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 down mid GND GND sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRU up OUT GND sky130_fd_pr__res_high_po w=0.35 l=2.3
XRD down OUT GND sky130_fd_pr__res_high_po w=1 l=1.2

* Fast legs
* In fast mode a second pair of legs halves the resistance, so every slew runs at half its slow tau.
XMP3 up_fast_s mid VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 up_fast fast_n up_fast_s VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 down_fast_s mid GND GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 down_fast FAST down_fast_s GND sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRUF up_fast OUT GND sky130_fd_pr__res_high_po w=0.35 l=2.3
XRDF down_fast OUT GND sky130_fd_pr__res_high_po w=1 l=1.2
.ends enable_driver
