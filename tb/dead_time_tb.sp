* dead_time testbench: trip points, delays and AVIN current
.include ../circuits/dead_time.spice

.param vdd=1.8 vin=4.0

VAVIN avin_src 0 {vin}
VSAVIN avin_src avin 0
VVDD vdd 0 {vdd}

* gate ramps at 1 V/ns through 100 ohm
VGH gh_src 0 dc {vin} pwl(0 {vin} 10n {vin} {10n+vin*1n} 0 30n 0 {30n+vin*1n} {vin})
RGH gh_src gh 100
VGL gl_src 0 dc 0 pwl(0 0 50n 0 {50n+vin*1n} {vin} 70n {vin} {70n+vin*1n} 0)
RGL gl_src gl 100

XDUT gh gl avin vdd 0 gl_below gl_above gh_high dead_time

* each output drives a kit inverter and its wire
XLB gl_below 0 0 vdd vdd gl_below_n sky130_fd_sc_hd__inv_1
XLA gl_above 0 0 vdd vdd gl_above_n sky130_fd_sc_hd__inv_1
XLH gh_high 0 0 vdd vdd gh_high_n sky130_fd_sc_hd__inv_1
CWB gl_below 0 20f
CWA gl_above 0 20f
CWH gh_high 0 20f

.control
op
let avin_op = v(avin)
let half_op = v(vdd)/2
let low_op = v(avin) - 1.5
set avin_level = $&avin_op
set half_vdd = $&half_op
set gh_low = $&low_op

* trip points
dc VGH $gh_low $avin_level 2m
meas dc gh_cross when v(gh_high)=$half_vdd rise=1
let gh_high_trip_v = $avin_level - gh_cross
print gh_high_trip_v
set gh_trip = $&gh_cross
alter VGH dc = $avin_level
dc VGL 0 $avin_level 2m
meas dc gl_below_trip_v when v(gl_below)=$half_vdd fall=1
meas dc gl_above_trip_v when v(gl_above)=$half_vdd rise=1
let gl_above_trip_pct = 100*gl_above_trip_v/$avin_level
set gl_below_trip = $&gl_below_trip_v
set gl_above_trip = $&gl_above_trip_v
let iavin = i(VSAVIN) - i(VGH) - i(VGL)
let last = length(iavin) - 1
let avin_static_ua = 1e6*max(iavin[0], iavin[last])
print gl_above_trip_pct avin_static_ua

* delays from the gate crossing its own trip point
tran 5p 90n
meas tran t_ghf when v(gh)=$gh_trip fall=1
meas tran t_ghf_out when v(gh_high)=$half_vdd fall=1
meas tran t_ghr when v(gh)=$gh_trip rise=1
meas tran t_ghr_out when v(gh_high)=$half_vdd rise=1
meas tran t_glr_b when v(gl)=$gl_below_trip rise=1
meas tran t_glr_b_out when v(gl_below)=$half_vdd fall=1
meas tran t_glf_b when v(gl)=$gl_below_trip fall=1
meas tran t_glf_b_out when v(gl_below)=$half_vdd rise=1
meas tran t_glr_a when v(gl)=$gl_above_trip rise=1
meas tran t_glr_a_out when v(gl_above)=$half_vdd rise=1
meas tran t_glf_a when v(gl)=$gl_above_trip fall=1
meas tran t_glf_a_out when v(gl_above)=$half_vdd fall=1
let gh_high_fall_ns = (t_ghf_out - t_ghf)*1e9
let gh_high_rise_ns = (t_ghr_out - t_ghr)*1e9
let gl_below_fall_ns = (t_glr_b_out - t_glr_b)*1e9
let gl_below_rise_ns = (t_glf_b_out - t_glf_b)*1e9
let gl_above_rise_ns = (t_glr_a_out - t_glr_a)*1e9
let gl_above_fall_ns = (t_glf_a_out - t_glf_a)*1e9
print gh_high_rise_ns gh_high_fall_ns gl_below_rise_ns gl_below_fall_ns gl_above_rise_ns gl_above_fall_ns
.endc
.end
