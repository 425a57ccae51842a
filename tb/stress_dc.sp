Terminal voltages of every thin-oxide transistor of the driver, settled in its two static phases
.param vin=4.0 vdd=1.8

* Static phase, set by alterparam in the control block: 1 idle low, 2 tie-up
.param phase=1

* Supplies and reference, as in the stage benches, ramped together from zero
.param ramp=0.5u
vsupply vin_source 0 pwl(0 0 {ramp} {vin})
rsupply vin_source vin_pin 10m
cbypass vin_pin 0 10n
vpvin vin_pin pvin 0
vavin vin_pin avin 0
vlogic vdd_source 0 pwl(0 0 {ramp} {vdd})
rlogic vdd_source vdd 50m
clogic vdd 0 1n
iiref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 0.2p

* Node loaded by 2 ohm to a 1.2 V output
vout vout 0 1.2
rnode sw vout 2
vpgnd pgnd 0 0

* Enables
* Each enable that the phase asserts comes from a source behind 1 kohm, about a kit buf_2's output
* resistance. The rest are held low.
.param idle={phase == 1 ? 1 : 0} tie_up={phase == 2 ? 1 : 0}
vidle idle_s 0 pwl(0 0 {ramp} {vdd*idle})
vtie_up tie_up_s 0 pwl(0 0 {ramp} {vdd*tie_up})
rhs_tie_off idle_s hs_tie_off 1k
rls_tie_on idle_s ls_tie_on 1k
rnorm_on3 tie_up_s norm_on3 1k
rhs_tie_on tie_up_s hs_tie_on 1k
rhs_pre_arm tie_up_s hs_pre_arm 1k
rhs_norm_arm tie_up_s hs_norm_arm 1k
rls_hold tie_up_s ls_hold 1k

* Driver, its comparator and detector outputs loaded by kit inverters as in the sequencer
.include ../circuits/edge_driver.spice
xdut pvin avin sw pgnd 0 vdd iref
+ 0 0 0 0 0 0 0 0 norm_on3 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 hs_tie_on hs_pre_arm hs_norm_arm hs_tie_off ls_tie_on 0 0 ls_hold 0
+ sw_neg above_low above_mid above_high above_top gl_below gl_above gh_high
+ edge_driver
xinv_sw_neg sw_neg 0 0 vdd vdd sw_neg_inv sky130_fd_sc_hd__inv_1
xinv_above_low above_low 0 0 vdd vdd above_low_inv sky130_fd_sc_hd__inv_1
xinv_above_mid above_mid 0 0 vdd vdd above_mid_inv sky130_fd_sc_hd__inv_1
xinv_above_high above_high 0 0 vdd vdd above_high_inv sky130_fd_sc_hd__inv_1
xinv_above_top above_top 0 0 vdd vdd above_top_inv sky130_fd_sc_hd__inv_1
xinv_gl_below gl_below 0 0 vdd vdd gl_below_inv sky130_fd_sc_hd__inv_1
xinv_gl_above gl_above 0 0 vdd vdd gl_above_inv sky130_fd_sc_hd__inv_1
xinv_gh_high gh_high 0 0 vdd vdd gh_high_inv sky130_fd_sc_hd__inv_1

* Solver
* With KLU the phase at ff_cold and 3.0 V stopped at 1.9 us with "timestep too small", as the
* power-up bench did. The default sparse solver runs it.
.options sparse

.control
* The device list names every transistor with its four nodes.
listing e > stress_devices.txt

* Each phase powers up with its enables held and settles for 3.5 us. A Newton operating point
* failed at ff_cold or ss_cold whatever the start guesses, and its transient fallback stopped
* before the 3 pF on tgh had charged. measure.stress takes the last point and checks that the
* largest device voltages no longer move over the last 0.5 us.
set filetype=ascii
foreach state 1 2
  alterparam phase = $state
  reset
  tran 20n 4u 3.5u 20n uic
  write stress_phase_$state
end
.endc
.end
