* vin_bias loop gain, Tian probe on the feedback net
.include ../circuits/vin_bias.spice

.param vdd=1.8 vin=4.0

VAVIN avin 0 {vin}
VVDD vdd 0 {vdd}

* 10 uA reference with its source impedance
IREF vdd iref 10u
RREF vdd iref 10meg
CREF vdd iref 0.2p

* vin_bias as its two halves, opened between the follower source and the amplifier input
XAMP vdd 0 nbias tap x_fwd gate vin_bias_amp
XCORE avin 0 iref nbias tap x_ret gate ihs ils vin_bias_core
VPROBE x_fwd x_ret dc 0 ac 1
IPROBE 0 x_fwd dc 0 ac 0

* segment reference diodes
XLHS ihs ihs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLLS ils ils 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* three comparator tails on NBIAS
XT1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWNB nbias 0 40f

.control
save v(x_fwd) i(VPROBE) v(gate)
op
let gate_v = v(gate)
print gate_v

* voltage injection, then current injection
ac dec 40 1 1g
let vx1 = v(x_fwd)
let ix1 = i(VPROBE)
alter VPROBE ac = 0
alter IPROBE ac = 1
ac dec 40 1 1g
let vx2 = v(x_fwd)
let ix2 = i(VPROBE)
let loop = -1/(1-1/(2*(ac1.ix1*vx2-ac1.vx1*ix2)+ac1.vx1+ix2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_hz/1e6
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
print phase_margin_deg unity_gain_mhz dc_gain_db dc_phase_deg
.endc
.end
