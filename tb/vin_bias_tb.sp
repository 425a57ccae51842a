* vin_bias DC testbench: segment current against AVIN
.include ../circuits/vin_bias.spice

.param vdd=1.8 vin=4.0

* supplies, with sense sources for the block's own current
VAVIN avin_src 0 {vin}
VSAVIN avin_src avin 0
VVDD vdd_src 0 {vdd}
VSVDD vdd_src vdd 0

* 10 uA reference with its source impedance
IREF vdd_src iref 10u
RREF vdd_src iref 10meg
CREF vdd_src iref 0.2p

XDUT avin vdd 0 iref ihs ils nbias vin_bias

* segment reference diodes
VMHS ihs ihs_load 0
XLHS ihs_load ihs_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMLS ils ils_load 0
XLLS ils_load ils_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* three comparator tails on NBIAS
XT1 vdd_src nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 vdd_src nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 vdd_src nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWNB nbias 0 40f

* second copy: IHS held by a source for the compliance sweep
XCMP avin_src vdd_src 0 iref_c ihs_c ils_c nbias_c vin_bias
IREFC vdd_src iref_c 10u
RREFC vdd_src iref_c 10meg
CREFC vdd_src iref_c 0.2p
VCMP ihs_c 0 0.8
XLLSC ils_c ils_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTC nbias_c nbias_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* third copy: both supplies ramp from zero in 1 us
VAVINR avin_r 0 pwl(0 0 1u {vin})
VVDDR vdd_r 0 pwl(0 0 1u {vdd})
XSTART avin_r vdd_r 0 iref_r ihs_r ils_r nbias_r vin_bias
IREFR vdd_r iref_r pwl(0 0 1u 10u)
RREFR vdd_r iref_r 10meg
CREFR vdd_r iref_r 0.2p
VMHSR ihs_r ihs_r_load 0
XLHSR ihs_r_load ihs_r_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLLSR ils_r ils_r 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTR nbias_r nbias_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc VAVIN 3.0 5.0 0.05
let ihs = i(VMHS)
let ratio = ihs/v(avin)
let last = length(ihs) - 1
let ihs_ua_at_3v = ihs[0]*1e6
let ihs_ua_at_5v = ihs[last]*1e6
let ratio_err_pct = 100*(vecmax(ratio) - vecmin(ratio))/mean(ratio)
let ptot = i(VSAVIN)*v(avin) + i(VSVDD)*v(vdd) + 10u*v(vdd)
let power_uw = ptot[last]*1e6
print ihs_ua_at_3v ihs_ua_at_5v ratio_err_pct power_uw

* output compliance at AVIN 3.0 V, the least headroom
alter VAVIN dc = 3.0
dc VCMP 0.4 1.5 0.05
let icmp = i(VCMP)
let compliance_pct = 100*(vecmax(icmp) - vecmin(icmp))/mean(icmp)
print compliance_pct

* start-up from zero supplies
tran 10n 5u
meas tran ihs_start find i(VMHSR) at=4.5u
let startup_ihs_ua = ihs_start*1e6
print startup_ihs_ua
.endc
.end
