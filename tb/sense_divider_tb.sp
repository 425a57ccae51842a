* sense_divider testbench: AC flatness of SWDIV and DC thresholds referred to SW
.include ../circuits/sense_divider.spice
.include ../circuits/node_comparator.spice

* supplies
vsupply vdd 0 {vdd}
vinput avin 0 {vin}

* bias reference
ireference 0 nbias 10u
rreference nbias 0 10meg
creference nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* node source, mid-range for the AC run
* SW is driven directly with a unit AC amplitude, so the magnitude of SWDIV is the ratio itself.
vnode sw 0 dc {0.5*vin} ac 1

* slow-mode divider with its three comparators as load
vmode_slow mode_slow_in 0 0
xbuffer_slow mode_slow_in 0 0 vdd vdd mode_slow sky130_fd_sc_hd__buf_2
xdivider sw avin vdd 0 mode_slow swdiv ref_mid ref_top ref_neg sense_divider
xcomp_neg ref_neg swdiv sw_neg vdd 0 nbias node_comparator
xcomp_mid swdiv ref_mid above_mid vdd 0 nbias node_comparator
xcomp_top swdiv ref_top above_top vdd 0 nbias node_comparator

* fast-mode copy for the fast mid tap
vmode_fast mode_fast_in 0 {vdd}
xbuffer_fast mode_fast_in 0 0 vdd vdd mode_fast sky130_fd_sc_hd__buf_2
xdivider_fast sw avin vdd 0 mode_fast swdiv_fast ref_mid_fast ref_top_fast ref_neg_fast sense_divider
xcomp_fast swdiv_fast ref_mid_fast above_fast vdd 0 nbias node_comparator

.dc vnode -1 {vin+0.3} 5m

.save v(swdiv) v(ref_mid) v(ref_top) v(ref_neg) v(swdiv_fast) v(ref_mid_fast) i(vinput) i(vnode)

* thresholds referred to SW
.meas dc tap_neg_v when v(swdiv)=v(ref_neg) cross=1
.meas dc tap_mid_v when v(swdiv)=v(ref_mid) cross=1
.meas dc tap_fast_v when v(swdiv_fast)=v(ref_mid_fast) cross=1
.meas dc tap_top_v when v(swdiv)=v(ref_top) cross=1
.meas dc tap_neg_err_pct param='100*(tap_neg_v+0.35)/vin'
.meas dc tap_mid_err_pct param='100*(tap_mid_v-0.4*vin)/vin'
.meas dc tap_fast_err_pct param='100*(tap_fast_v-0.3*vin)/vin'
.meas dc tap_top_err_pct param='100*(tap_top_v-0.8*vin)/vin'

* power of one divider with the node at VIN (two dividers sit on AVIN and SW)
.meas dc avin_current find i(vinput) at={vin}
.meas dc node_current find i(vnode) at={vin}
.meas dc divider_power_uw param='-(avin_current+node_current)*vin*1e6/2'

.control
* AC ratio
ac dec 50 1k 1g
let ratio = mag(v(swdiv))
meas ac ratio_dc find ratio at=1k
meas ac ratio_100meg find ratio at=100meg
meas ac ratio_1g find ratio at=1g
meas ac ratio_max max ratio from=1k to=1g
meas ac ratio_min min ratio from=1k to=1g
let flat_high = 100*(ratio_max/ratio_dc-1)
let flat_low = 100*(1-ratio_min/ratio_dc)
let flat_err_pct = max(flat_high, flat_low)
echo "flat_err_pct = $&flat_err_pct"
.endc
.end
