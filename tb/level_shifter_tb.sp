* level_shifter testbench: delay, idle current and power-up state
.include ../circuits/level_shifter.spice

.param vdd=1.8 vin=4.0

VAVIN avin_src 0 {vin}
VSAVIN avin_src avin 0
VVDD vdd 0 {vdd}

* input through a kit buffer
VPULSE in_src 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
RPULSE in_src in_a 100
XBUF in_a 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

XDUT in out outb avin vdd 0 level_shifter

* each output drives a 20 um switch gate and its wire
XLOUT avin out avin avin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLOUTB avin outb avin avin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CWOUT out 0 20f
CWOUTB outb 0 20f

* power-up with VDD held at zero, AVIN ramps in 1 us
VAVINA avin_a 0 pwl(0 0 100n 0 1.1u {vin})
XBUFA 0 0 0 0 0 in_pa sky130_fd_sc_hd__buf_2
XPUA in_pa out_a outb_a avin_a 0 0 level_shifter
XLA avin_a out_a avin_a avin_a sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLAB avin_a outb_a avin_a avin_a sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CWA out_a 0 20f
CWAB outb_a 0 20f

* power-up with VDD already up and IN low
VAVINB avin_b 0 pwl(0 0 100n 0 1.1u {vin})
XBUFB 0 0 0 vdd vdd in_pb sky130_fd_sc_hd__buf_2
XPUB in_pb out_b outb_b avin_b vdd 0 level_shifter
XLB avin_b out_b avin_b avin_b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLBB avin_b outb_b avin_b avin_b sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
CWB out_b 0 20f
CWBB outb_b 0 20f

.control
save in out outb vdd avin i(VSAVIN)
tran 2p 60n
let half_vdd = v(vdd)[0]/2
let half_avin = v(avin)[0]/2
meas tran t_in_rise when v(in)=$&half_vdd rise=1
meas tran t_out_rise when v(out)=$&half_avin rise=1
meas tran t_in_fall when v(in)=$&half_vdd fall=1
meas tran t_out_fall when v(out)=$&half_avin fall=1
let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
meas tran i_high avg i(VSAVIN) from=20n to=24n
meas tran i_low avg i(VSAVIN) from=52n to=58n
let static_na = 1e9*max(abs(i_high), abs(i_low))
print delay_rise_ns delay_fall_ns static_na

save out_a outb_a out_b outb_b
tran 1n 1.5u
meas tran powerup_out_vin_first_v find v(out_a) at=1.45u
meas tran powerup_outb_vin_first_v find v(outb_a) at=1.45u
meas tran powerup_out_vdd_first_v find v(out_b) at=1.45u
meas tran powerup_outb_vdd_first_v find v(outb_b) at=1.45u
.endc
.end
