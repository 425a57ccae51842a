* valley_sense testbench: held valley current into the high-side replica, over five sample and hold cycles
.include ../circuits/power_stage.spice
.include ../circuits/tie_switches.spice
.include ../circuits/level_shifter.spice
.include ../circuits/valley_sense.spice

.param vdd=1.8 vin=4.0

* Cycle timing
* Each cycle samples for 100 ns from its engage, then the low side is released, SW flies to
* the high-side diode for the on time and falls back to the low-side diode before the next engage.
* The first engage comes after 20 ns so that the operating point is taken in the hold state.
.param period=400n tstart=20n tsample=100n tfly=115n tland=360n
* Valley current of each cycle, in A (the targets in the measurements below follow them)
.param i1=0.19 i2=0.315 i3=0.067 i4=0.315 i5=0.19
* With the high side held off, the on time is made by reversing the inductor current, which
* carries SW through the high-side diode to about VIN + 1 V.
.param ineg=-0.3

* Input supply, 0.1 nH and 10 mohm to 10 nF at the pins
vsupply vin_source 0 {vin}
lsupply vin_source vin_a 0.1n
rsupply vin_a vin_pin 10m
cbypass vin_pin vin_esr 10n
rbypass vin_esr 0 20m
vpvin vin_pin pvin 0
vavin vin_pin avin 0
vavin_dut avin avin_dut 0
vavin_rep avin avin_rep 0

* Logic supply and reference current
vlogic vdd_source 0 {vdd}
llogic vdd_source vdd_a 0.1n
rlogic vdd_a vdd 50m
clogic vdd 0 1n
vvdd_dut vdd vdd_dut 0
iref 0 nbias 10u
rref nbias 0 10meg
cref nbias 0 0.2p
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sequencer outputs, 100 ps edges through kit buffers
* ls_slow_on engages the low side 10 ns ahead of ls_tie_on, as the sequencer enters idle low
* only once GL is up; ls_tie_on covers the sample window, ls_hold the rest of the cycle.
vtie tie_src 0 pulse(0 {vdd} {tstart} 100p 100p {tsample} {period})
vslow slow_src 0 pulse(0 {vdd} {tstart - 10n} 100p 100p {tsample + 10n} {period})
vhold hold_src 0 pulse({vdd} 0 {tstart - 12n} 100p 100p {tsample + 13n} {period})
xbuf_sample tie_src 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_tie tie_src 0 0 vdd vdd tie_logic sky130_fd_sc_hd__buf_2
xbuf_slow slow_src 0 0 vdd vdd slow_logic sky130_fd_sc_hd__buf_2
xbuf_hold hold_src 0 0 vdd vdd ls_hold sky130_fd_sc_hd__buf_2

* Low-side tie through its level shifter, GL released by the hold-off clamp
xshift_tie tie_logic tie_out tie_gate avin vdd 0 level_shifter
xties pvin gl pvin avin vdd 0 pgnd 0 0 tie_off_n avin tie_gate ls_hold tie_switches

* Stand-in for the slow charge segment, about 2 mA into GL
xshift_slow slow_logic slow_out slow_gate avin vdd 0 level_shifter
xslow gl slow_gate avin avin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Power stage with the high side held off, inductor as a current source
xstage pvin sw pvin gl pgnd power_stage
vpgnd pgnd 0 0
iinductor sw 0 pwl(0 {i1}
+ {tstart + tfly} {i1} {tstart + tfly + 2n} {ineg} {tstart + tland} {ineg} {tstart + tland + 2n} {i2}
+ {tstart + period + tfly} {i2} {tstart + period + tfly + 2n} {ineg}
+ {tstart + period + tland} {ineg} {tstart + period + tland + 2n} {i3}
+ {tstart + 2*period + tfly} {i3} {tstart + 2*period + tfly + 2n} {ineg}
+ {tstart + 2*period + tland} {ineg} {tstart + 2*period + tland + 2n} {i4}
+ {tstart + 3*period + tfly} {i4} {tstart + 3*period + tfly + 2n} {ineg}
+ {tstart + 3*period + tland} {ineg} {tstart + 3*period + tland + 2n} {i5}
+ {tstart + 4*period + tfly} {i5} {tstart + 4*period + tfly + 2n} {ineg})

* Device under test
xdut sw gl pgnd avin_dut vdd_dut 0 nbias sample ival valley_sense

* Replica load: 1/2400 of the high side, diode-connected
vival ival_rep ival 0
xreplica ival_rep ival_rep avin_rep avin_rep sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_ival ival 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sw) v(gl) v(sample) v(ival) i(vival) i(vavin_dut) i(vvdd_dut) v(vdd) v(avin) v(xdut.x) v(xdut.h) v(xdut.o) v(xdut.d2) v(xdut.sh) v(xdut.s) v(xdut.ng) v(xdut.sc)
tran 20p 2.02u 0 50p
wrdata wave.txt v(sw) v(gl) v(sample) i(vival) v(xdut.x) v(xdut.h) v(xdut.o) v(xdut.d2) v(xdut.sh) v(xdut.s) v(xdut.ng) v(xdut.sc)

let ival_ua = 1e6*i(vival)
let half = v(vdd)[0]/2
set half_vdd = $&half

* Per cycle: the held value 10 ns into the hold against I/2400, its droop over the next 200 ns,
* the largest excursion while SW swings, and the settling time after SAMPLE rises (last exit
* from a band of 1% of the final sample plus 0.25 uA). budget_used_pct is the worst error as a
* share of 8% of reading plus 2 uA.
let settle_ns = 0
let err_pct = 0
let err_ua = 0
let droop_pct = 0
let upset_ua = 0
let budget_used_pct = 0
let k = 1
while k <= 5
  set cycle = $&k
  meas tran t_rise when v(sample)=$half_vdd rise=$cycle
  meas tran t_fall when v(sample)=$half_vdd fall=$cycle
  let t_end = t_fall - 1n
  let t_held = t_fall + 10n
  let t_late = t_fall + 210n
  let t_next = t_rise + 399n
  meas tran i_end find ival_ua at=$&t_end
  meas tran i_held find ival_ua at=$&t_held
  meas tran i_late find ival_ua at=$&t_late
  meas tran i_high max ival_ua from=$&t_held to=$&t_next
  meas tran i_low min ival_ua from=$&t_held to=$&t_next
  let band = abs(ival_ua - i_end) - 0.01*i_end - 0.25
  meas tran t_out when band=0 cross=last from=$&t_rise to=$&t_end

  * I/2400 in uA for the levels i1 to i5
  let target = 190e3/2400
  if k = 2
    let target = 315e3/2400
  end
  if k = 3
    let target = 67e3/2400
  end
  if k = 4
    let target = 315e3/2400
  end
  let cycle_err_ua = i_held - target
  let cycle_err_pct = 100*cycle_err_ua/target
  let cycle_budget = 100*abs(cycle_err_ua)/(0.08*target + 2)
  let cycle_settle = 1e9*(t_out - t_rise)
  let cycle_droop = 100*abs(i_held - i_late)/i_held
  let cycle_upset = max(abs(i_high - i_held), abs(i_low - i_held))

  if k = 3
    let ival_067_ua = i_held
    let err_067_pct = cycle_err_pct
    let err_067_ua = cycle_err_ua
  end
  if k = 4
    let ival_315_ua = i_held
    let err_315_pct = cycle_err_pct
    let err_315_ua = cycle_err_ua
  end
  if k = 5
    let ival_190_ua = i_held
    let err_190_pct = cycle_err_pct
    let err_190_ua = cycle_err_ua
  end

  * the first cycle starts from the operating point, so its settling is not counted
  if k > 1
    if cycle_settle > settle_ns
      let settle_ns = cycle_settle
    end
  end
  if abs(cycle_err_pct) > abs(err_pct)
    let err_pct = cycle_err_pct
  end
  if abs(cycle_err_ua) > abs(err_ua)
    let err_ua = cycle_err_ua
  end
  if cycle_budget > budget_used_pct
    let budget_used_pct = cycle_budget
  end
  if cycle_droop > droop_pct
    let droop_pct = cycle_droop
  end
  if cycle_upset > upset_ua
    let upset_ua = cycle_upset
  end
  let k = k + 1
end
print ival_067_ua err_067_pct err_067_ua ival_190_ua err_190_pct err_190_ua ival_315_ua err_315_pct err_315_ua
print err_pct err_ua budget_used_pct settle_ns droop_pct upset_ua

* Power over the fourth cycle (315 mA), own supplies, and with the IVAL current drawn from AVIN
let p_own = v(vdd)*i(vvdd_dut) + v(avin)*i(vavin_dut)
let p_total = p_own + v(avin)*i(vival)
let c_start = 20n + 3*400n
let c_stop = c_start + 400n
meas tran p_own_avg avg p_own from=$&c_start to=$&c_stop
meas tran p_total_avg avg p_total from=$&c_start to=$&c_stop
let power_mw = 1e3*p_own_avg
let power_total_mw = 1e3*p_total_avg
print power_mw power_total_mw
.endc
.end
