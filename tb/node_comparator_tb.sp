* node_comparator testbench: divider and three comparators on a 0.5 V/ns node ramp
.include ../circuits/sense_divider.spice
.include ../circuits/node_comparator.spice

* ramp timing
* The node runs from the diode level to VIN. The first two trapezoids are fast (0.5 V/ns) for
* the delays, the last two slow for the static trip points.
.param vlow=-0.9
.param span={vin-vlow}
.param tfast={span/0.5e9}
.param t1=200n t2=500n t3=800n

* slow trapezoids
* They crawl through a window around each threshold at 2 mV/ns and move fast in between,
* so the static trip points carry under 5 mV of comparator delay.
.param rate=2e6 dmove=20n
.param nlo=-0.65 nhi=-0.05
.param mlo={0.4*vin-0.25} mhi={0.4*vin+0.25}
.param flo={0.3*vin-0.25} fhi={0.3*vin+0.25}
.param tlo={0.8*vin-0.3} thi={0.8*vin+0.3}
.param a1={t3+dmove} a2={a1+(nhi-nlo)/rate} a3={a2+dmove} a4={a3+(mhi-mlo)/rate}
.param a5={a4+dmove} a6={a5+(thi-tlo)/rate} a7={a6+dmove} a8={a7+50n}
.param a9={a8+dmove} a10={a9+(thi-tlo)/rate} a11={a10+dmove} a12={a11+(mhi-mlo)/rate}
.param a13={a12+dmove} a14={a13+(nhi-nlo)/rate} a15={a14+dmove}
.param t4={a15+200n}
.param b1={t4+dmove} b2={b1+(fhi-flo)/rate} b3={b2+dmove} b4={b3+50n}
.param b5={b4+dmove} b6={b5+(fhi-flo)/rate} b7={b6+dmove}
.param tend={b7+100n}

* supplies, each comparator on its own probes
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 50m
csupply vdd 0 1n
vinput avin_src 0 {vin}
rinput avin_src avin 10m
cinput avin 0 10n
vprobe_neg vdd vdd_neg 0
vprobe_mid vdd vdd_mid 0
vprobe_top vdd vdd_top 0
vprobe_avin_neg avin avin_neg 0
vprobe_avin_mid avin avin_mid 0
vprobe_avin_top avin avin_top 0

* bias reference
ireference 0 nbias 10u
rreference nbias 0 10meg
creference nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* node: two fast trapezoids, then two slow ones
vnode node_src 0 pwl(0 {vlow}
+ {t1} {vlow} {t1+tfast} {vin} {t1+100n} {vin} {t1+100n+tfast} {vlow}
+ {t2} {vlow} {t2+tfast} {vin} {t2+100n} {vin} {t2+100n+tfast} {vlow}
+ {t3} {vlow} {a1} {nlo} {a2} {nhi} {a3} {mlo} {a4} {mhi} {a5} {tlo} {a6} {thi} {a7} {vin}
+ {a8} {vin} {a9} {thi} {a10} {tlo} {a11} {mhi} {a12} {mlo} {a13} {nhi} {a14} {nlo} {a15} {vlow}
+ {t4} {vlow} {b1} {flo} {b2} {fhi} {b3} {vin} {b4} {vin} {b5} {fhi} {b6} {flo} {b7} {vlow})
rnode node_src sw 1

* mode select through a kit buffer, fast mode for the second and fourth trapezoids
vmode mode_src 0 pwl(0 0 400n 0 400.1n {vdd} 700n {vdd} 700.1n 0 {t4-100n} 0 {t4-99.9n} {vdd})
rmode mode_src mode_in 100
xmode_buffer mode_in 0 0 vdd vdd mid_fast sky130_fd_sc_hd__buf_2

* device under test
xdivider sw avin vdd 0 mid_fast swdiv ref_mid ref_top ref_neg nbias swtop ref_low sense_divider
xcomp_neg ref_neg swdiv sw_neg vdd_neg 0 nbias avin_neg node_comparator
xcomp_mid swdiv ref_mid above_mid vdd_mid 0 nbias avin_mid node_comparator
xcomp_top swtop ref_top above_top vdd_top 0 nbias avin_top node_comparator

* next-stage loads
xload_neg sw_neg 0 0 vdd vdd load_neg sky130_fd_sc_hd__inv_1
xload_mid above_mid 0 0 vdd vdd load_mid sky130_fd_sc_hd__inv_1
xload_top above_top 0 0 vdd vdd load_top sky130_fd_sc_hd__inv_1
cw_sw_neg sw_neg 0 20f
cw_above_mid above_mid 0 20f
cw_above_top above_top 0 20f

.save v(sw) v(sw_neg) v(above_mid) v(above_top) i(vprobe_neg) i(vprobe_mid) i(vprobe_top)
+ i(vprobe_avin_neg) i(vprobe_avin_mid) i(vprobe_avin_top)

.csparam vdd_v={vdd} vin_v={vin} t1_v={t1} t2_v={t2} t3_v={t3} t4_v={t4} tend_v={tend}

* Starting guess for the ladder taps
* At ff_cold with res and cap high the operating point fell back to a transient one and left the
* taps unsettled through the slow ramps.
.nodeset v(ref_top)={0.48881*vin} v(xdivider.mid_slow)={0.48021*vin} v(xdivider.mid_fast_tap)={0.41025*vin}
+ v(ref_low)={0.28381*vin} v(ref_mid)={0.48021*vin}

.control
tran 10p $&tend_v 0 20p
let half = vdd_v/2

* static trip points on the slow ramps
meas tran trip_neg_fall_v find v(sw) when v(sw_neg)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_neg_rise_v find v(sw) when v(sw_neg)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_mid_rise_v find v(sw) when v(above_mid)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_mid_fall_v find v(sw) when v(above_mid)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_top_rise_v find v(sw) when v(above_top)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_top_fall_v find v(sw) when v(above_top)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_fast_rise_v find v(sw) when v(above_mid)=$&half rise=1 from=$&t4_v to=$&tend_v
meas tran trip_fast_fall_v find v(sw) when v(above_mid)=$&half fall=1 from=$&t4_v to=$&tend_v

* hysteresis at the node
let hyst_neg_mv = (trip_neg_rise_v-trip_neg_fall_v)*1000
let hyst_mid_mv = (trip_mid_rise_v-trip_mid_fall_v)*1000
let hyst_fast_mv = (trip_fast_rise_v-trip_fast_fall_v)*1000
let hyst_top_mv = (trip_top_rise_v-trip_top_fall_v)*1000
echo "hyst_neg_mv = $&hyst_neg_mv"
echo "hyst_mid_mv = $&hyst_mid_mv"
echo "hyst_fast_mv = $&hyst_fast_mv"
echo "hyst_top_mv = $&hyst_top_mv"

* trip centres
* sw_neg has a fixed level, printed in volts. The others are errors in % of VIN.
let centre_neg_v = (trip_neg_rise_v+trip_neg_fall_v)/2
let centre_mid = (trip_mid_rise_v+trip_mid_fall_v)/2
let centre_fast = (trip_fast_rise_v+trip_fast_fall_v)/2
let centre_top = (trip_top_rise_v+trip_top_fall_v)/2
let err_mid_pct = 100*(centre_mid-0.4*vin_v)/vin_v
let err_fast_pct = 100*(centre_fast-0.3*vin_v)/vin_v
let err_top_pct = 100*(centre_top-0.8*vin_v)/vin_v
echo "centre_neg_v = $&centre_neg_v"
echo "err_mid_pct = $&err_mid_pct"
echo "err_fast_pct = $&err_fast_pct"
echo "err_top_pct = $&err_top_pct"

* delays on the fast ramps
* Measured from the node crossing each comparator's own centre, so a delay holds the half
* hysteresis but not the static error, which the lines above give.
meas tran t_neg_fall when v(sw)=$&centre_neg_v fall=1 from=$&t1_v to=$&t2_v
meas tran o_neg_fall when v(sw_neg)=$&half rise=1 from=$&t1_v to=$&t2_v
meas tran t_neg_rise when v(sw)=$&centre_neg_v rise=1 from=$&t1_v to=$&t2_v
meas tran o_neg_rise when v(sw_neg)=$&half fall=1 from=$&t1_v to=$&t2_v
meas tran t_mid_rise when v(sw)=$&centre_mid rise=1 from=$&t1_v to=$&t2_v
meas tran o_mid_rise when v(above_mid)=$&half rise=1 from=$&t1_v to=$&t2_v
meas tran t_mid_fall when v(sw)=$&centre_mid fall=1 from=$&t1_v to=$&t2_v
meas tran o_mid_fall when v(above_mid)=$&half fall=1 from=$&t1_v to=$&t2_v
meas tran t_top_rise when v(sw)=$&centre_top rise=1 from=$&t1_v to=$&t2_v
meas tran o_top_rise when v(above_top)=$&half rise=1 from=$&t1_v to=$&t2_v
meas tran t_top_fall when v(sw)=$&centre_top fall=1 from=$&t1_v to=$&t2_v
meas tran o_top_fall when v(above_top)=$&half fall=1 from=$&t1_v to=$&t2_v
meas tran t_fast_rise when v(sw)=$&centre_fast rise=1 from=$&t2_v to=$&t3_v
meas tran o_fast_rise when v(above_mid)=$&half rise=1 from=$&t2_v to=$&t3_v
meas tran t_fast_fall when v(sw)=$&centre_fast fall=1 from=$&t2_v to=$&t3_v
meas tran o_fast_fall when v(above_mid)=$&half fall=1 from=$&t2_v to=$&t3_v
let delay_neg_fall_ns = (o_neg_fall-t_neg_fall)*1e9
let delay_neg_rise_ns = (o_neg_rise-t_neg_rise)*1e9
let delay_mid_rise_ns = (o_mid_rise-t_mid_rise)*1e9
let delay_mid_fall_ns = (o_mid_fall-t_mid_fall)*1e9
let delay_top_rise_ns = (o_top_rise-t_top_rise)*1e9
let delay_top_fall_ns = (o_top_fall-t_top_fall)*1e9
let delay_fast_rise_ns = (o_fast_rise-t_fast_rise)*1e9
let delay_fast_fall_ns = (o_fast_fall-t_fast_fall)*1e9
echo "delay_neg_fall_ns = $&delay_neg_fall_ns"
echo "delay_neg_rise_ns = $&delay_neg_rise_ns"
echo "delay_mid_rise_ns = $&delay_mid_rise_ns"
echo "delay_mid_fall_ns = $&delay_mid_fall_ns"
echo "delay_top_rise_ns = $&delay_top_rise_ns"
echo "delay_top_fall_ns = $&delay_top_fall_ns"
echo "delay_fast_rise_ns = $&delay_fast_rise_ns"
echo "delay_fast_fall_ns = $&delay_fast_fall_ns"

* input range
* Output levels with the node held at the diode level and at VIN, counted when wrong.
let t_low = t1_v-1n
let t_high = t1_v+99n
meas tran neg_at_low find v(sw_neg) at=$&t_low
meas tran neg_at_high find v(sw_neg) at=$&t_high
meas tran mid_at_low find v(above_mid) at=$&t_low
meas tran mid_at_high find v(above_mid) at=$&t_high
meas tran top_at_low find v(above_top) at=$&t_low
meas tran top_at_high find v(above_top) at=$&t_high
let range_faults = (neg_at_low lt half)+(neg_at_high gt half)+(mid_at_low gt half)+(mid_at_high lt half)+(top_at_low gt half)+(top_at_high lt half)
echo "range_faults = $&range_faults"

* power of each comparator from VDD and AVIN over the run
meas tran current_neg avg i(vprobe_neg) from=0 to=$&tend_v
meas tran current_mid avg i(vprobe_mid) from=0 to=$&tend_v
meas tran current_top avg i(vprobe_top) from=0 to=$&tend_v
meas tran current_avin_neg avg i(vprobe_avin_neg) from=0 to=$&tend_v
meas tran current_avin_mid avg i(vprobe_avin_mid) from=0 to=$&tend_v
meas tran current_avin_top avg i(vprobe_avin_top) from=0 to=$&tend_v
let power_neg_uw = (current_neg*vdd_v+current_avin_neg*vin_v)*1e6
let power_mid_uw = (current_mid*vdd_v+current_avin_mid*vin_v)*1e6
let power_top_uw = (current_top*vdd_v+current_avin_top*vin_v)*1e6
echo "power_neg_uw = $&power_neg_uw"
echo "power_mid_uw = $&power_mid_uw"
echo "power_top_uw = $&power_top_uw"
.endc

.end
