* node_comparator testbench: divider and three comparators on a 0.5 V/ns node ramp
.include ../circuits/sense_divider.spice
.include ../circuits/node_comparator.spice

* ramp timing
.param span={vin+0.8}
.param tfast={span/0.5e9}
.param tslow=300n
.param t1=200n t2=500n t3=800n
.param t4={t3+2*tslow+300n}
.param tend={t4+2*tslow+200n}

* supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 50m
csupply vdd 0 1n
vinput avin_src 0 {vin}
rinput avin_src avin 10m
cinput avin 0 10n
vprobe_neg vdd vdd_neg 0
vprobe_mid vdd vdd_mid 0
vprobe_top vdd vdd_top 0

* bias reference
ireference 0 nbias 10u
rreference nbias 0 10meg
creference nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* node: two fast trapezoids, then two slow ones for the static trip points
vnode node_src 0 pwl(0 -0.8
+ {t1} -0.8 {t1+tfast} {vin} {t1+100n} {vin} {t1+100n+tfast} -0.8
+ {t2} -0.8 {t2+tfast} {vin} {t2+100n} {vin} {t2+100n+tfast} -0.8
+ {t3} -0.8 {t3+tslow} {vin} {t3+tslow+50n} {vin} {t3+2*tslow+50n} -0.8
+ {t4} -0.8 {t4+tslow} {vin} {t4+tslow+50n} {vin} {t4+2*tslow+50n} -0.8)
rnode node_src sw 1

* mode select through a kit buffer, fast mode for the second and fourth trapezoids
vmode mode_src 0 pwl(0 0 400n 0 400.1n {vdd} 700n {vdd} 700.1n 0 {t4-100n} 0 {t4-99.9n} {vdd})
rmode mode_src mode_in 100
xmode_buffer mode_in 0 0 vdd vdd mid_fast sky130_fd_sc_hd__buf_2

* device under test
xdivider sw avin vdd 0 mid_fast swdiv ref_mid ref_top ref_neg sense_divider
xcomp_neg ref_neg swdiv sw_neg vdd_neg 0 nbias node_comparator
xcomp_mid swdiv ref_mid above_mid vdd_mid 0 nbias node_comparator
xcomp_top swdiv ref_top above_top vdd_top 0 nbias node_comparator

* next-stage loads
xload_neg sw_neg 0 0 vdd vdd load_neg sky130_fd_sc_hd__inv_1
xload_mid above_mid 0 0 vdd vdd load_mid sky130_fd_sc_hd__inv_1
xload_top above_top 0 0 vdd vdd load_top sky130_fd_sc_hd__inv_1
cw_sw_neg sw_neg 0 20f
cw_above_mid above_mid 0 20f
cw_above_top above_top 0 20f

.save v(sw) v(sw_neg) v(above_mid) v(above_top) i(vprobe_neg) i(vprobe_mid) i(vprobe_top)
.tran 10p {tend} 0 20p

* delays from the nominal threshold, slow-mode taps
.meas tran t_neg_rise when v(sw)=-0.35 rise=1 from={t1} to={t2}
.meas tran o_neg_rise when v(sw_neg)={vdd/2} fall=1 from={t1} to={t2}
.meas tran t_mid_rise when v(sw)={0.4*vin} rise=1 from={t1} to={t2}
.meas tran o_mid_rise when v(above_mid)={vdd/2} rise=1 from={t1} to={t2}
.meas tran t_top_rise when v(sw)={0.8*vin} rise=1 from={t1} to={t2}
.meas tran o_top_rise when v(above_top)={vdd/2} rise=1 from={t1} to={t2}
.meas tran t_top_fall when v(sw)={0.8*vin} fall=1 from={t1} to={t2}
.meas tran o_top_fall when v(above_top)={vdd/2} fall=1 from={t1} to={t2}
.meas tran t_mid_fall when v(sw)={0.4*vin} fall=1 from={t1} to={t2}
.meas tran o_mid_fall when v(above_mid)={vdd/2} fall=1 from={t1} to={t2}
.meas tran t_neg_fall when v(sw)=-0.35 fall=1 from={t1} to={t2}
.meas tran o_neg_fall when v(sw_neg)={vdd/2} rise=1 from={t1} to={t2}
.meas tran delay_neg_rise_ns param='(o_neg_rise-t_neg_rise)*1e9'
.meas tran delay_neg_fall_ns param='(o_neg_fall-t_neg_fall)*1e9'
.meas tran delay_mid_rise_ns param='(o_mid_rise-t_mid_rise)*1e9'
.meas tran delay_mid_fall_ns param='(o_mid_fall-t_mid_fall)*1e9'
.meas tran delay_top_rise_ns param='(o_top_rise-t_top_rise)*1e9'
.meas tran delay_top_fall_ns param='(o_top_fall-t_top_fall)*1e9'

* delays, fast-mode mid tap
.meas tran t_fast_rise when v(sw)={0.3*vin} rise=1 from={t2} to={t3}
.meas tran o_fast_rise when v(above_mid)={vdd/2} rise=1 from={t2} to={t3}
.meas tran t_fast_fall when v(sw)={0.3*vin} fall=1 from={t2} to={t3}
.meas tran o_fast_fall when v(above_mid)={vdd/2} fall=1 from={t2} to={t3}
.meas tran delay_fast_rise_ns param='(o_fast_rise-t_fast_rise)*1e9'
.meas tran delay_fast_fall_ns param='(o_fast_fall-t_fast_fall)*1e9'

* static trip points on the slow ramps
.meas tran trip_neg_rise_v find v(sw) when v(sw_neg)={vdd/2} fall=1 from={t3} to={t4}
.meas tran trip_neg_fall_v find v(sw) when v(sw_neg)={vdd/2} rise=1 from={t3} to={t4}
.meas tran trip_mid_rise_v find v(sw) when v(above_mid)={vdd/2} rise=1 from={t3} to={t4}
.meas tran trip_mid_fall_v find v(sw) when v(above_mid)={vdd/2} fall=1 from={t3} to={t4}
.meas tran trip_top_rise_v find v(sw) when v(above_top)={vdd/2} rise=1 from={t3} to={t4}
.meas tran trip_top_fall_v find v(sw) when v(above_top)={vdd/2} fall=1 from={t3} to={t4}
.meas tran trip_fast_rise_v find v(sw) when v(above_mid)={vdd/2} rise=1 from={t4} to={tend}
.meas tran trip_fast_fall_v find v(sw) when v(above_mid)={vdd/2} fall=1 from={t4} to={tend}

* hysteresis, and centre error in % of VIN
.meas tran hyst_neg_mv param='(trip_neg_rise_v-trip_neg_fall_v)*1000'
.meas tran hyst_mid_mv param='(trip_mid_rise_v-trip_mid_fall_v)*1000'
.meas tran hyst_fast_mv param='(trip_fast_rise_v-trip_fast_fall_v)*1000'
.meas tran hyst_top_mv param='(trip_top_rise_v-trip_top_fall_v)*1000'
.meas tran err_neg_pct param='100*((trip_neg_rise_v+trip_neg_fall_v)/2+0.35)/vin'
.meas tran err_mid_pct param='100*((trip_mid_rise_v+trip_mid_fall_v)/2-0.4*vin)/vin'
.meas tran err_fast_pct param='100*((trip_fast_rise_v+trip_fast_fall_v)/2-0.3*vin)/vin'
.meas tran err_top_pct param='100*((trip_top_rise_v+trip_top_fall_v)/2-0.8*vin)/vin'

* supply power of each comparator over the run
.meas tran current_neg avg i(vprobe_neg) from=0 to={tend}
.meas tran current_mid avg i(vprobe_mid) from=0 to={tend}
.meas tran current_top avg i(vprobe_top) from=0 to={tend}
.meas tran power_neg_uw param='current_neg*vdd*1e6'
.meas tran power_mid_uw param='current_mid*vdd*1e6'
.meas tran power_top_uw param='current_top*vdd*1e6'

.end
