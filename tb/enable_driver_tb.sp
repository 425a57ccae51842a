* enable_driver testbench: slew time constants into 1 kohm and 1 pF, against a bare kit buffer
.include ../circuits/enable_driver.spice

.param vdd=1.8

VVDD vdd 0 {vdd}
VPULSE in_src 0 pulse(0 {vdd} 1n 100p 100p 30n 100n)
XBUF in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* slow and fast driver, and the kit buffer alone, each into one slew section
XSLOW in slow 0 vdd 0 enable_driver
XFAST in fast vdd vdd 0 enable_driver
XBARE in 0 0 vdd vdd bare sky130_fd_sc_hd__buf_2
RSLOW slow slow_c 1k
CSLOW slow_c 0 1p
RFAST fast fast_c 1k
CFAST fast_c 0 1p
RBARE bare bare_c 1k
CBARE bare_c 0 1p

.control
tran 10p 60n
meas tran t_slow_up when v(slow_c)={0.632*vdd} rise=1
meas tran t_fast_up when v(fast_c)={0.632*vdd} rise=1
meas tran t_bare_up when v(bare_c)={0.632*vdd} rise=1
meas tran t_slow_down when v(slow_c)={0.368*vdd} fall=1
meas tran t_fast_down when v(fast_c)={0.368*vdd} fall=1
meas tran t_bare_down when v(bare_c)={0.368*vdd} fall=1
let tau_up_ns = (t_slow_up - 1.05e-9)*1e9
let tau_up_fast_ns = (t_fast_up - 1.05e-9)*1e9
let tau_up_buffer_ns = (t_bare_up - 1.05e-9)*1e9
let tau_down_ns = (t_slow_down - 31.15e-9)*1e9
let tau_down_fast_ns = (t_fast_down - 31.15e-9)*1e9
let tau_down_buffer_ns = (t_bare_down - 31.15e-9)*1e9
print tau_up_ns tau_up_fast_ns tau_up_buffer_ns tau_down_ns tau_down_fast_ns tau_down_buffer_ns
.endc
.end
