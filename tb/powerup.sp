Power-up in both supply orders, then a reset pulse in tie-up and two periods
.param vin=4.0 vdd=1.8 tlogic_ns=0.4 iload=0.3
.param ramp=0.5u period=250n clock=3.90625n
.param release=2.45u tstart=2.50009u
.param lout=1u rlout=1.26 cout=10u vout=1.2
.param duty={(vout + iload*(rlout + 0.6))/vin}

* Supplies: VIN first, both down, then VDD first, all in one run
* The co-simulated sequencer cannot be loaded twice in a run, so both orders share one transient.
vsupply vin_source 0 pwl(0 0 {ramp} {vin} 1.1u {vin} 1.2u 0 {1.4u + ramp} 0 {1.4u + 2*ramp} {vin})
lsupply vin_source vin_a 0.1n
rsupply vin_a vin_pin 10m
cbypass vin_pin vin_esr 10n
rbypass vin_esr 0 20m
vpvin vin_pin pvin 0
vavin vin_pin avin 0
vlogic vdd_source 0 pwl(0 0 {ramp} 0 {2*ramp} {vdd} 1.1u {vdd} 1.2u 0 1.4u 0 {1.4u + ramp} {vdd})
llogic vdd_source vdd_a 0.1n
rlogic vdd_a vdd_pin 50m
clogic vdd_pin 0 1n
vvdd vdd_pin vdd 0
iiref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 0.2p

* Reset held through both power-ups, released, then pulsed for 5 ns in the first tie-up
vclk clk 0 pulse(0 {vdd} {clock/2} 100p 100p {clock/2 - 100p} {clock})
vpwm pwm 0 pulse(0 {vdd} {tstart} 100p 100p {duty*period - 100p} {period})
vfast fast 0 0
vrst rst_n 0 pwl(0 0 {release} 0 {release + 0.1n} {vdd} {tstart + 60n} {vdd} {tstart + 60.1n} 0
+ {tstart + 65n} 0 {tstart + 65.1n} {vdd})

.include sequencer.spice
.include ../circuits/edge_driver.spice
xseq vdd 0 clk rst_n pwm fast sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ pre_on0 pre_on1 pre_on2 pre_on3 pre_on4 norm_on0 norm_on1 norm_on2 norm_on3 norm_on4
+ pre_off0 pre_off1 pre_off2 pre_off3 pre_off4 norm_off0 norm_off1 norm_off2 norm_off3 norm_off4
+ pre_dump hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on ls_slow_on ls_slow_off ls_hold mid_fast
+ sequencer
xdut pvin avin sw pgnd 0 vdd iref
+ pre_on0 pre_on1 pre_on2 pre_on3 pre_on4 norm_on0 norm_on1 norm_on2 norm_on3 norm_on4
+ pre_off0 pre_off1 pre_off2 pre_off3 pre_off4 norm_off0 norm_off1 norm_off2 norm_off3 norm_off4
+ pre_dump hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on ls_slow_on ls_slow_off ls_hold mid_fast
+ sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ edge_driver
vpgnd pgnd 0 0

* Filter and load from rest
lfilter sw lr {lout}
rfilter lr vout {rlout}
cfilter vout_c 0 {cout}
rfilter_esr vout vout_c 5m
rload vout 0 {vout/iload}

* Solver
* With KLU the run at ss_hot and 5.0 V stopped at 2.5 us with "timestep too small". The default
* sparse solver runs it, so this deck sets it back after the common options.
.options sparse

.control
set wr_vecnames
set wr_singlescale
save v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd)
tran 0.1n 3.25u 0 0.1n
meas tran hs_peak_vin_first max i(vpvin) from=0 to=1.05u
meas tran hs_peak_vdd_first max i(vpvin) from=1.4u to=2.45u
let hs_peak_ua = 1e6*hs_peak_vin_first
print hs_peak_ua
let hs_peak_ua = 1e6*hs_peak_vdd_first
print hs_peak_ua
wrdata powerup.txt v(sw) i(vpvin) i(vpgnd) v(xdut.gl) v(pwm) v(avin) i(vavin) v(vdd) i(vvdd)
.endc
.end
