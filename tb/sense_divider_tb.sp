* sense_divider testbench: flatness of SWDIV and SWTOP, thresholds referred to SW, power
.include ../circuits/sense_divider.spice
.include ../circuits/node_comparator.spice

* supplies
* The comparators have their own AVIN source, so vinput carries the dividers alone.
vsupply vdd 0 {vdd}
vinput avin 0 {vin}
vinput_comp avin_comp 0 {vin}

* bias reference
ireference 0 nbias 10u
rreference nbias 0 10meg
creference nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* node source
* SW is driven directly with a unit AC amplitude, so SWDIV and SWTOP give the ratios themselves.
vnode sw 0 dc 0 ac 1

* slow-mode divider with its three comparators as load
vmode_slow mode_slow_in 0 0
xbuffer_slow mode_slow_in 0 0 vdd vdd mode_slow sky130_fd_sc_hd__buf_2
xdivider sw avin vdd 0 mode_slow swdiv ref_mid ref_top ref_neg nbias swtop ref_low sense_divider
xcomp_neg ref_neg swdiv sw_neg vdd 0 nbias avin_comp node_comparator
xcomp_mid swdiv ref_mid above_mid vdd 0 nbias avin_comp node_comparator
xcomp_top swtop ref_top above_top vdd 0 nbias avin_comp node_comparator

* fast-mode copy for the fast mid tap
vmode_fast mode_fast_in 0 {vdd}
xbuffer_fast mode_fast_in 0 0 vdd vdd mode_fast sky130_fd_sc_hd__buf_2
xdivider_fast sw avin vdd 0 mode_fast swdiv_fast ref_mid_fast ref_top_fast ref_neg_fast nbias
+ swtop_fast ref_low_fast sense_divider
xcomp_fast swdiv_fast ref_mid_fast above_fast vdd 0 nbias avin_comp node_comparator

.save v(sw) v(swdiv) v(swtop) v(ref_mid) v(ref_top) v(ref_neg) v(swdiv_fast) v(ref_mid_fast)
+ i(vinput) i(vnode)

.csparam vin_v={vin} vdd_v={vdd}

.control
* thresholds referred to SW
* SWDIV and SWTOP are linear in SW, so two operating points give each crossing. A DC sweep
* through the comparators' trip points needs gmin stepping at every step and is slow.
alter vnode dc = 0
op
let div_0 = v(swdiv)
let fdiv_0 = v(swdiv_fast)
let top_0 = v(swtop)
let neg_ref = v(ref_neg)
let mid_ref = v(ref_mid)
let fast_ref = v(ref_mid_fast)
let top_ref = v(ref_top)
let avin_low = i(vinput)
set div_0 = "$&div_0"
set fdiv_0 = "$&fdiv_0"
set top_0 = "$&top_0"
set neg_ref = "$&neg_ref"
set mid_ref = "$&mid_ref"
set fast_ref = "$&fast_ref"
set top_ref = "$&top_ref"
set avin_low = "$&avin_low"
alter vnode dc = $&vin_v
op
let div_gain = (v(swdiv) - $div_0)/vin_v
let fdiv_gain = (v(swdiv_fast) - $fdiv_0)/vin_v
let top_gain = (v(swtop) - $top_0)/vin_v
let tap_neg_v = ($neg_ref - $div_0)/div_gain
let tap_mid_v = ($mid_ref - $div_0)/div_gain
let tap_fast_v = ($fast_ref - $fdiv_0)/fdiv_gain
let tap_top_v = ($top_ref - $top_0)/top_gain
let tap_mid_err_pct = 100*(tap_mid_v-0.4*vin_v)/vin_v
let tap_fast_err_pct = 100*(tap_fast_v-0.3*vin_v)/vin_v
let tap_top_err_pct = 100*(tap_top_v-0.8*vin_v)/vin_v
echo "tap_neg_v = $&tap_neg_v"
echo "tap_mid_err_pct = $&tap_mid_err_pct"
echo "tap_fast_err_pct = $&tap_fast_err_pct"
echo "tap_top_err_pct = $&tap_top_err_pct"

* power of one divider from AVIN and SW, with the node at 0 V and at VIN
* Two dividers sit on the sources, so the sums are halved.
let divider_power_low_uw = -($avin_low * vin_v)*1e6/2
let divider_power_high_uw = -(i(vinput)*vin_v+i(vnode)*vin_v)*1e6/2
echo "divider_power_low_uw = $&divider_power_low_uw"
echo "divider_power_high_uw = $&divider_power_high_uw"

* flatness at each threshold, DC to 1 GHz
set level_neg = "$&tap_neg_v"
set level_mid = "$&tap_mid_v"
set level_fast = "$&tap_fast_v"
set level_top = "$&tap_top_v"
* The node sits at each trip level in turn, so the comparator inputs load the divider as they
* do when they switch. The neg and mid levels are read on SWDIV, the top level on SWTOP.
alter vnode dc = $level_neg
ac dec 50 1k 1g
let ratio = mag(v(swdiv))
meas ac ratio_dc find ratio at=1k
meas ac ratio_max max ratio from=1k to=1g
meas ac ratio_min min ratio from=1k to=1g
let flat = 100*max(ratio_max/ratio_dc-1, 1-ratio_min/ratio_dc)
echo "flat_neg_pct = $&flat"

alter vnode dc = $level_mid
ac dec 50 1k 1g
let ratio = mag(v(swdiv))
meas ac ratio_dc find ratio at=1k
meas ac ratio_max max ratio from=1k to=1g
meas ac ratio_min min ratio from=1k to=1g
let flat = 100*max(ratio_max/ratio_dc-1, 1-ratio_min/ratio_dc)
echo "flat_mid_pct = $&flat"

alter vnode dc = $level_fast
ac dec 50 1k 1g
let ratio = mag(v(swdiv))
meas ac ratio_dc find ratio at=1k
meas ac ratio_max max ratio from=1k to=1g
meas ac ratio_min min ratio from=1k to=1g
let flat = 100*max(ratio_max/ratio_dc-1, 1-ratio_min/ratio_dc)
echo "flat_fast_pct = $&flat"

alter vnode dc = $level_top
ac dec 50 1k 1g
let ratio = mag(v(swtop))
meas ac ratio_dc find ratio at=1k
meas ac ratio_max max ratio from=1k to=1g
meas ac ratio_min min ratio from=1k to=1g
let flat = 100*max(ratio_max/ratio_dc-1, 1-ratio_min/ratio_dc)
echo "flat_top_pct = $&flat"
.endc

.end
