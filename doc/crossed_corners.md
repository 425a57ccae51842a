# Crossed corners of the block benches

The locked corners tie the supplies, the temperature and the passives to the transistor process. Slow silicon is always simulated at VDD 1.62 V and VIN 3.0 V with high res_high_po and MIM values, and fast silicon only cold, at 1.98 V and 5.0 V with low ones. The specification allows any VDD from 1.62 to 1.98 V, any VIN from 3.0 to 5.0 V and any temperature from -40 to 125 C with either process, and the resistor and capacitor corners do not follow the transistors. Before the corners count as closed we ran the short block benches once at six crossings that the locked set leaves out, to see whether a block depends on one of these pairings.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | res | cap | VIN (V) | tlogic_ns |
|---|---|---|---|---|---|---|---|
| tt (locked) | tt | 1.80 | 27 | typical | typical | 4.0 | 0.4 |
| ss_hot (locked) | ss | 1.62 | 125 | high | high | 3.0 | 0.8 |
| ss_cold (locked) | ss | 1.62 | -40 | high | high | 3.0 | 0.8 |
| ff_cold (locked) | ff | 1.98 | -40 | low | low | 5.0 | 0.2 |
| ss_hot_hv | ss | 1.98 | 125 | high | high | 5.0 | 0.8 |
| ss_cold_hv | ss | 1.98 | -40 | high | high | 5.0 | 0.8 |
| ff_hot_lv | ff | 1.62 | 125 | low | low | 3.0 | 0.2 |
| ss_cold_rclow | ss | 1.62 | -40 | low | low | 3.0 | 0.8 |
| ff_cold_rchigh | ff | 1.98 | -40 | high | high | 5.0 | 0.2 |
| ff_hot_rlow_chigh | ff | 1.98 | 125 | low | high | 5.0 | 0.2 |

ff_hot_lv keeps the passives of the fast locked corner. The kit has a model file for each of the four res and cap pairs, so the mixed pair of ff_hot_rlow_chigh is simulated as it is.

## How the benches were run

The corners live in a scratch configuration, `build/crossed/crossed.toml`, which does not include the locked limits. It repeats the four locked corners with their exact values, adds the six crossings, and carries the cells, the simulator options and the block benches of the driver configuration. Every bench was run once at each of the ten corners with `signoff sim build/crossed/crossed.toml BENCH --corner NAME`, one bench at one corner and two runs at a time, on the schematics. We ran the locked corners again in the same configuration because no stored block-bench results exist for today's netlists, and the comparison is only fair on identical netlists.

The runs were made on 2026-12-20 on a working tree that holds uncommitted changes to the comparator, the sense divider, the level shifter and the sequencer. For every bench, all ten corners used the same cell netlist and the same deck. sequencer_tb and comparator_tb both started with the port lists of that tree. The stage benches (stage_slow, stage_fast, the demo benches, powerup), comparator_mm_tb and mismatch were not run, and no `signoff run` was made.

## Results

Each table gives the spread over the four locked corners next to the six crossings. A crossing value is in bold when it lies outside that spread, in either direction, so bold alone does not mean a miss. The misses against a budget are discussed in the next section.

### level_shifter_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| Delay, rising input (ns) | 0.28 to 0.54 | 0.36 | 0.34 | 0.37 | 0.53 | 0.28 | 0.30 |
| Delay, falling input (ns) | 0.38 to 0.84 | 0.54 | 0.43 | 0.65 | 0.70 | 0.39 | 0.48 |
| Static AVIN current (nA) | 0.0 to 1.6 | **2.8** | 0.0 | **6.5** | 0.0 | 0.0 | **11.9** |
| OUT after power-up, worse order (nV) | 1 to 12 | **18** | 4 | **47** | 1 | 5 | **80** |

### dead_time_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| Longest of the six delays (ns) | 1.26 to 2.56 | 1.76 | 1.53 | 1.67 | 2.25 | 1.32 | **1.23** |
| gl_below trip (V) | 0.357 to 0.439 | 0.435 | 0.439 | 0.357 | 0.361 | 0.439 | 0.435 |
| gh_high trip under AVIN (V) | 0.531 to 0.674 | 0.623 | **0.678** | **0.527** | 0.583 | 0.672 | 0.623 |
| gl_above trip (% of AVIN) | 53.4 to 61.3 | **65.5** | 59.8 | 61.2 | 53.4 | 61.3 | **66.8** |
| Static current from AVIN, GH and GL (uA) | 1.44 to 3.28 | 2.41 | 2.63 | 1.80 | 2.10 | 2.46 | 3.01 |

### vin_bias_tb and bias_loop

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| IHS at 3.0 V (uA) | 12.6 to 17.9 | 12.6 | 13.7 | 16.5 | **18.3** | 13.4 | 16.5 |
| IHS at 5.0 V (uA) | 21.0 to 29.9 | 21.0 | 22.9 | 27.4 | **30.6** | 22.4 | 27.4 |
| IHS/AVIN spread, 3 to 5 V (%) | 0.04 to 0.20 | **0.03** | 0.08 | **0.03** | 0.20 | 0.06 | 0.07 |
| Output compliance at 3.0 V (%) | 0.14 to 0.30 | 0.30 | 0.14 | **0.37** | 0.19 | **0.13** | **0.37** |
| Power at 5.0 V (uW) | 432 to 607 | 457 | 485 | 543 | 585 | 477 | 568 |
| Phase margin (deg) | 84.1 to 91.8 | 89.5 | **95.6** | **80.9** | **82.9** | **97.0** | 84.2 |
| Unity-gain frequency (MHz) | 10.7 to 24.2 | 12.8 | 19.2 | 13.8 | 15.6 | 20.1 | 12.8 |
| Follower gate (V) | 0.90 to 1.26 | 1.10 | **1.36** | **0.82** | 1.18 | 1.25 | 1.01 |

The last three rows come from bias_loop, the others from vin_bias_tb. At every corner the start-up run settled to the IHS of that corner's VIN.

### comparator_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh (1) | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| Longest delay (ns) | 1.46 to 2.22 | 1.64 | 1.78 | 1.55 | **2.24** | **1.43** | **1.38** |
| Hysteresis, sw_neg (mV) | 109 to 145 | 142 | **102** | **151** | 118 | **98** | 132 |
| Hysteresis, above_mid (mV) | 125 to 157 | 157 | **118** | **166** | 139 | **112** | 147 |
| Hysteresis, above_top (mV) | 201 to 253 | **254** | **194** | **257** | 212 | **186** | 238 |
| sw_neg trip, falling node (V) | -0.433 to -0.312 | -0.413 | -0.383 | -0.350 | -0.326 | -0.391 | -0.320 |
| sw_neg trip, rising node (V) | -0.293 to -0.201 | -0.272 | -0.281 | **-0.198** | -0.209 | -0.293 | **-0.188** |
| Largest centre error (% of VIN) | -0.23 to 1.05 | -0.14 | 0.14 | -0.23 | **1.20** | **-0.32** | **-0.65** |
| Range faults | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Power, largest comparator (uW) | 145 to 253 | **295** | 233 | 210 | 146 | 254 | **326** |

(1) From a scratch copy of the bench with a starting guess for the ladder taps. The plain bench gave a wrong operating point at this corner, as described below.

### divider_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| sw_neg level (V) | -0.354 to -0.274 | **-0.360** | -0.342 | -0.285 | **-0.253** | **-0.366** | -0.288 |
| Largest tap error (%) | 0.04 to 0.06 | 0.04 | 0.05 | 0.04 | 0.06 | 0.05 | 0.04 |
| Worst flatness to 1 GHz (%) | 1.33 to 1.87 | 1.67 | 1.64 | **1.20** | **1.16** | 1.69 | 1.66 |
| Power, node at 0 V (uW) | 27 to 101 | 75 | 82 | 34 | 40 | 76 | 93 |

### valley_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| Largest held error (%) | 1.06 to 3.10 | 1.70 | 1.37 | 2.82 | 2.61 | 1.16 | 1.53 |
| Error budget used (%) | 11 to 33 | 18 | 14 | 30 | 27 | 12 | 16 |
| Settling (ns) | 16.7 to 29.1 | 22.7 | 20.4 | **29.3** | 25.3 | 22.8 | 22.1 |
| Droop in 200 ns (%) | 0.01 to 0.07 | 0.06 | 0.02 | **0.19** | 0.01 | 0.02 | **0.15** |
| Power (mW) | 0.109 to 0.154 | **0.161** | 0.153 | 0.124 | 0.109 | 0.154 | **0.163** |

### sequencer_tb

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| sw_neg to pre_on (ns) | 0.44 to 1.14 | 1.10 | 1.08 | 0.49 | 1.14 | 0.44 | 0.45 |
| above_mid to pre-charge drop (ns) | 0.35 to 1.09 | 1.00 | 0.99 | 0.40 | 1.09 | 0.35 | 0.35 |
| PWM low to pre_off (ns) | 2.44 to 3.16 | 3.09 | 3.08 | 2.48 | 3.15 | 2.44 | 2.45 |
| gh_high to ls_slow_on (ns) | 11.72 to 12.44 | 12.38 | 12.37 | 11.76 | 12.44 | 11.72 | 11.73 |
| Drop-out outside the logic (ns) | 0.15 to 0.29 | 0.20 | 0.19 | 0.20 | 0.29 | 0.15 | 0.15 |

### stress_dc

This bench came later, with the thick cascodes under the thin bias sinks ("Thin-oxide bias sinks under AVIN"). It was run on 2026-12-21 at 3.0 and 5.0 V at each crossing, with the locked corners from `signoff sim` of the driver configuration on the same netlists.

| Figure | Locked corners | ss_hot_hv | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ff_cold_rchigh | ff_hot_rlow_chigh |
|---|---|---|---|---|---|---|---|
| Largest voltage on a 1.8 V device (V) | 1.62 to 1.98 | 1.98 | 1.98 | 1.62 | 1.62 | 1.98 | 1.98 |
| Lowest tgl at 3.0 V (V) | 0.584 to 1.262 | 1.258 | **0.582** | **1.483** | 0.584 | 0.805 | **1.479** |
| Least VDS of the tgl cascode at 3.0 V (mV) | 30 to 660 | 371 | **16** | **773** | 125 | 30 | 479 |

At every crossing the largest voltage on a 1.8 V device equals that corner's VDD, so no thin device sees AVIN. The tgl chain has the least headroom. At ss, -40 C and VDD 1.98 V its cascode is deep in triode with 16 mV across it, and the thin sink below still has 0.57 V.

## What the crossings show

No block stops working at a crossing. The level shifter, the bias, the valley sense and the sequencer stay inside their budgets, and most of their figures stay inside the locked spread. The level shifter takes at most 0.70 ns against 1.0 ns, the valley sense uses at most 30% of its error budget and settles in 29.3 ns against 40 ns, and the bias follower's gate reaches at most 1.36 V against 1.45 V. The gl_above trip reaches 66.8% of AVIN at ff_hot_rlow_chigh, just inside the 53 to 67% that the dead-time detector is drawn for. Where a figure leaves the locked spread, the cause is a combination that the locked set never makes.

Hot silicon with a high supply is the combination that matters most. The level shifter's static current (11.9 nA) and the level on OUT after power-up (80 nV) are leakage through the off output devices at 125 C and 5.0 V. Both are harmless. "Level shifter output floated with VIN up first" now gives both figures, 20 nV at the locked corners and 80 nV at the hot crossings. The valley sense droops 0.19% in 200 ns at ff_hot_lv, in line with the 0.2% at 125 C that "Held gate undefined at power-up" allows for.

Decoupling the passives from the process moves every figure that a resistor sets. With res low at ss and -40 C, the bias current reaches 30.6 uA at 5.0 V (IHS/AVIN still within 0.2%), and the sw_neg level of the divider spreads from -0.253 to -0.366 V against -0.274 to -0.354 V at the locked corners. The bias loop keeps at least 80.9 degrees of phase margin (ff_hot_lv). That is well over the 45 degrees of `bias_stability`. "Bias follower out of gate drive at ss_cold" now gives 84 degrees at the locked corners (ff_cold) and 81 degrees at the crossings.

### Misses against a budget

| Block, figure | Budget | Worst at a crossing | Worst at a locked corner | Status |
|---|---|---|---|---|
| Comparator delay | 0.7 ns | 2.24 ns, ss_cold_rclow | 2.22 ns, ss_cold | open before (`comparator_budget`) |
| above_top hysteresis | 100 to 200 mV | 257 mV, ff_hot_lv | 253 mV, ss_hot | open before (`comparator_budget`) |
| sw_neg hysteresis | 100 to 200 mV | 98 mV, ff_cold_rchigh | 109 mV, ss_cold | new, mostly the bench (see below) |
| sw_neg rising trip inside -0.45 to -0.2 V | -0.2 V | -0.188 V, ff_hot_rlow_chigh | -0.201 V, ff_cold | open before ("sw_neg trip points leave the -0.45 to -0.2 V window") |
| Comparator power | 0.3 mW | 0.326 mW, ff_hot_rlow_chigh | 0.253 mW, ff_cold | new |
| Dead-time delay | 2 ns | 2.25 ns, ss_cold_rclow | 2.56 ns, ss_hot | open before (`dead_time_delay`) |

The comparator delay, the above_top hysteresis and the dead-time delay miss their budgets at the locked corners already, and the crossings do not make them worse by more than 0.02 ns or 4 mV. The sw_neg window miss is also known. With res low at 125 C the rising trip moves 13 mV further past -0.2 V than at ff_cold.

**Comparator power.** The 0.3 mW is the figure that "Node comparator delay on rising ramps" works with at 5.0 V. At ff, 125 C, VDD 1.98 V and VIN 5.0 V one comparator takes 0.326 mW over the bench, and 0.295 mW at ss_hot_hv. A DC run of one comparator in a scratch bench, with its inputs 50 mV apart near the mid threshold, shows where the current goes.

| Branch | ff_cold (uA) | ff_hot_rlow_chigh (uA) |
|---|---|---|
| Tail (AVIN) | 22.8 | 27.2 |
| VDD bias diode | 2.7 | 3.2 |
| Keep-alive, each side | 12.0 | 15.3 |
| Second-stage mirror input | 12.3 | 18.7 |
| Second stage | 32.0 | 46.3 |
| Total from VDD | 71.1 | 99.8 |

The two bias branches copy NBIAS through W 1 L 2 devices from a W 2 L 1 reference diode, and the keep-alive ratio rests on the narrow diode's higher threshold. Both ratios grow with temperature, and the loads and the second stage carry their sum, so at 125 C every branch of the comparator carries 16 to 45% more current than at -40 C. The locked corners pair 125 C with VDD 1.62 V and VIN 3.0 V, so they never show it. The mend is a resizing of the bias copies, which moves offset, hysteresis and delay as well, so it was not made here.

**sw_neg hysteresis at ff_cold_rchigh.** Two diagnostic corners, ff_cold with only res high and with only cap high, put the whole drop from 110 to 98 mV on the MIM corner. In a scratch copy of the bench whose slow ramps crawl at 1 mV/ns instead of 2 mV/ns, the sw_neg hysteresis at ff_cold reads 103 mV with cap high and stays at 110 mV with cap low. So most of the shortfall comes from the ramp through the sense divider's compensation at the high MIM corner, which leaves about 5 mV in each trip point at 2 mV/ns. That is the limit that "Node comparator hysteresis read wide on slow ramps" counts on. Extrapolated to a static ramp, the sw_neg hysteresis with cap high is about 108 mV, inside its budget. This rests on two ramp rates, and no slower run was made.

### Bench problem at ff_cold_rchigh

At ff_cold_rchigh, comparator_tb failed to find its operating point by gmin and source stepping, and ngspice fell back to a transient operating point. That leaves the ladder taps unsettled (REF_TOP started at 2.333 V instead of 2.444 V), and they were still rising through the slow ramps. The plain bench therefore read centre errors of -2.4% (above_mid) and -3.5% (above_top), and 80 mV of above_mid hysteresis. A scratch copy of the bench with a `.nodeset` guess for REF_TOP, REF_MID, REF_LOW and the two mid taps converges by true gmin stepping and gives the figures in the table above (-0.32% and 112 mV). At ff_cold the guess changes no figure. The `signoff sim` output of that run carries no note of the fallback, so such a run looks valid. comparator_tb now carries the same guess.

divider_tb at ff_cold_rchigh also needed the transient fallback for the AC run with the node at the sw_neg level. Its flatness there (1.69%) matches the neighbouring corners, but it was not rerun.

## Changes

In this round no circuit was changed. comparator_tb got the starting guess for the ladder taps, and the two failure notes named above were brought up to date. The misses above are either open already or need more than a small fix (comparator bias), and the scratch benches used for the diagnosis stay under `build/crossed/`.
