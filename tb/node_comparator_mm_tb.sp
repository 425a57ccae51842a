* node_comparator mismatch testbench: static trip points of the three comparators on slow node ramps
.include ../circuits/sense_divider.spice
.include ../circuits/node_comparator.spice

* ramp timing, one trapezoid in slow mode and one in fast mode
.param vlow=-0.9
.param t3=100n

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

* supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 50m
csupply vdd 0 1n
vinput avin_src 0 {vin}
rinput avin_src avin 10m
cinput avin 0 10n

* bias reference
ireference 0 nbias 10u
rreference nbias 0 10meg
creference nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* node
vnode node_src 0 pwl(0 {vlow}
+ {t3} {vlow} {a1} {nlo} {a2} {nhi} {a3} {mlo} {a4} {mhi} {a5} {tlo} {a6} {thi} {a7} {vin}
+ {a8} {vin} {a9} {thi} {a10} {tlo} {a11} {mhi} {a12} {mlo} {a13} {nhi} {a14} {nlo} {a15} {vlow}
+ {t4} {vlow} {b1} {flo} {b2} {fhi} {b3} {vin} {b4} {vin} {b5} {fhi} {b6} {flo} {b7} {vlow})
rnode node_src sw 1

* mode select through a kit buffer, fast mode for the second trapezoid
vmode mode_src 0 pwl(0 0 {t4-100n} 0 {t4-99.9n} {vdd})
rmode mode_src mode_in 100
xmode_buffer mode_in 0 0 vdd vdd mid_fast sky130_fd_sc_hd__buf_2

* device under test
xdivider sw avin vdd 0 mid_fast swdiv ref_mid ref_top ref_neg nbias swtop ref_low sense_divider
xcomp_neg ref_neg swdiv sw_neg vdd 0 nbias avin node_comparator
xcomp_mid swdiv ref_mid above_mid vdd 0 nbias avin node_comparator
xcomp_top swtop ref_top above_top vdd 0 nbias avin node_comparator

* next-stage loads
xload_neg sw_neg 0 0 vdd vdd load_neg sky130_fd_sc_hd__inv_1
xload_mid above_mid 0 0 vdd vdd load_mid sky130_fd_sc_hd__inv_1
xload_top above_top 0 0 vdd vdd load_top sky130_fd_sc_hd__inv_1

.save v(sw) v(sw_neg) v(above_mid) v(above_top)

.csparam vdd_v={vdd} vin_v={vin} t3_v={t3} t4_v={t4} tend_v={tend}

.control
tran 50p $&tend_v 0 200p
let half = vdd_v/2

* trip points
meas tran trip_neg_fall_v find v(sw) when v(sw_neg)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_neg_rise_v find v(sw) when v(sw_neg)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_mid_rise_v find v(sw) when v(above_mid)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_mid_fall_v find v(sw) when v(above_mid)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_top_rise_v find v(sw) when v(above_top)=$&half rise=1 from=$&t3_v to=$&t4_v
meas tran trip_top_fall_v find v(sw) when v(above_top)=$&half fall=1 from=$&t3_v to=$&t4_v
meas tran trip_fast_rise_v find v(sw) when v(above_mid)=$&half rise=1 from=$&t4_v to=$&tend_v
meas tran trip_fast_fall_v find v(sw) when v(above_mid)=$&half fall=1 from=$&t4_v to=$&tend_v

* centres at the node in mV, sw_neg absolute, the others against their VIN fraction
* The spread of these over the mismatch samples is the offset of each comparator with its taps.
let centre_neg_mv = 500*(trip_neg_rise_v+trip_neg_fall_v)
let offset_mid_mv = 500*(trip_mid_rise_v+trip_mid_fall_v)-400*vin_v
let offset_fast_mv = 500*(trip_fast_rise_v+trip_fast_fall_v)-300*vin_v
let offset_top_mv = 500*(trip_top_rise_v+trip_top_fall_v)-800*vin_v
echo "centre_neg_mv = $&centre_neg_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_fast_mv = $&offset_fast_mv"
echo "offset_top_mv = $&offset_top_mv"

* hysteresis at the node
let hyst_neg_mv = (trip_neg_rise_v-trip_neg_fall_v)*1000
let hyst_mid_mv = (trip_mid_rise_v-trip_mid_fall_v)*1000
let hyst_fast_mv = (trip_fast_rise_v-trip_fast_fall_v)*1000
let hyst_top_mv = (trip_top_rise_v-trip_top_fall_v)*1000
echo "hyst_neg_mv = $&hyst_neg_mv"
echo "hyst_mid_mv = $&hyst_mid_mv"
echo "hyst_fast_mv = $&hyst_fast_mv"
echo "hyst_top_mv = $&hyst_top_mv"
.endc

.end
