# espalier-edge: Gaussian-edge switching-node driver

espalier-edge drives the power switches of a 4 MHz buck converter in SKY130 so that the switching node follows an error-function edge instead of a ramp. The input is 3.0 to 5.0 V, the logic supply 1.8 V, and a pin selects 6 ns or 3 ns edges. In slow mode the node's harmonics from 200 to 500 MHz are meant to sit at least 10 dB under those of a trapezoid with the same 10 to 90% time.

The edge is shaped by binary current segments that pull the high-side PMOS gate (GH) through its Miller plateau, each switched through an RC-slewed cascode, so the gate current and with it the node slope rise and fall like a bell. Before a rising edge a coarse pre-charge, throttled at a plateau replica, brings GH near the plateau, and a fine approach then pulls GH with the error between the valley current (sensed in a unit of the low side while it conducts and held) and a sense of the switch current, so the approach stops just short of lift-off at every load. The normal charge takes the node from there, steps down once the node lifts off (`above_low`) and holds to the triode entry, where a detector of the node against GH starts the slewed tie-up. At the slow corners that detector may not trip at all (with the switch fully on it stays low at ss_cold, and at ss_hot with a 3.0 V input), and the tie-up then comes from the sequencer's 6-clock charge timeout, so there the clock sets it. The falling edge starts with its largest discharge code and steps down at 80% and 40% of VIN before `sw_neg` calls the tie-down. Each slewed enable passes through an enable driver whose res_high_po legs, not the logic's output cells, set the slew, and whose second pair of legs halves every high-side slew in fast mode. The low-side gate (GL) has its own slow segments, which round the body-diode steps before and after each edge.

## Block diagram

```
 VIN 3.0-5.0 V ──┬──────────────── PVIN ──────────┐
 (AVIN, PVIN)    │                                 │ high side, pfet_g5v0d10v5 x120
 IREF 10 uA ──> vin_bias ──IHS∝VIN──> hs_core ──GH─┤
                 │      (drawn: hs_segments, fine  ├──── SW ──> 1 uH ──> VOUT (10 uF)
                 │       approach, triode detector,│
                 │       arm shifters) <── IVAL ── valley_sense <── SW, GL
                 └──ILS──> ls_segments ─────GL─────┤ low side, nfet_g5v0d10v5 x60
                              ▲        ▲           │
 CLK, PWM, FAST, RST_N ──> edge_sequencer (SystemVerilog, d_cosim in the benches)
                              ▲  enables, codes ──> enable_driver x23 (slews set by res_high_po)
   sw_neg, above_low, above_mid, above_high <── node_comparator x4 <── sense_divider <── SW, AVIN
   above_top <── triode detector in hs_core
   gl_below, gl_above, gh_high <── dead_time <── GH, GL
   tie_switches (GH and GL ties, bleeders), level_shifter x3 for the AVIN-side ties
```

CLK runs at 256 MHz, 64 times the PWM frequency and synchronous with it. Every waiting phase of the sequencer ends on a timeout of 6 to 12 cycles of this clock, so the edges depend on it, and the figures in this README hold at 256 MHz only.

## Results

The gating figures below come from `make check` on 2026-12-21 (clean-clone CI of commit 75c07ad), that is `signoff run signoff/driver.toml` on the schematic (the drawn core's extraction is simulated only by `signoff/hs_core.toml`, see below), with the sequencer in the loop, over the conditions that each row names (VIN 3.0 and 5.0 V, load 200 and 400 mA, corners tt, ss_hot, ss_cold and ff_cold, five fixed-seed mismatch samples at tt). The worst value over corners and conditions is given, and the tt range where it helps. The full table lands in `build/signoff/driver/spec/table.md`. At tt, 4.0 V and 300 mA (`make demo` on 2026-12-21, schematic) the slow edges take 4.76 ns (rise) and 6.07 ns (fall) with shape errors of 1.94% and 2.73% and a spectral margin of 3.3 dB, and the fast edges take 3.04 and 3.38 ns.

![Slow-mode edges and gate currents by segment](doc/stage_slow_tt.png)

The plot above comes from `make demo` (schematic, tt, 4.0 V, 300 mA, slow mode). The lower panels show the current that each segment puts into GH. The coarse pre-charge and the fine approach bring GH to the plateau, the normal charge carries the edge at about 3 mA, and the tie-up lands it. The gate current at lift-off is still 40 to 70% of the edge's peak at tt (`gate_lift_rise_pct`, printed by every stage run), which is the slope step that holds the spectral margin near 3 dB.

| Row | Limit | Worst (schematic) | Where (corner, VIN, load) | Status |
|---|---|---|---|---|
| Slow mode switches at typical (`function_typical`) | 0 faulty periods | 0 | tt, all four | met |
| Slow mode switches at every corner (`function_slow`) | 0 | 0 | every corner | met |
| Fast mode switches at every corner (`function_fast`) | 0 | 0 | every corner | met |
| Slow rise, 10 to 90% (`edge_slow_rise`) | 4.2 to 7.8 ns | 3.22 ns (7.49 ns at ss_cold, tt 4.11 to 5.21) | ff_cold, 3.0 V, 200 mA | missed |
| Slow fall (`edge_slow_fall`) | 4.2 to 7.8 ns | 9.09 ns (4.41 ns at ff_cold, tt 5.26 to 6.92) | ss_hot, 3.0 V, 400 mA | missed |
| Fast rise (`edge_fast_rise`) | 2.1 to 3.9 ns | 5.39 ns (2.15 ns at ff_cold, tt 2.59 to 3.29) | ss_cold, 5.0 V, 400 mA | missed |
| Fast fall (`edge_fast_fall`) | 2.1 to 3.9 ns | 5.18 ns (tt 2.83 to 4.06) | ss_hot, 3.0 V, 400 mA | missed |
| Slow rise against erf (`shape_slow_rise`) | at most 1.5% of VIN | 4.46% (tt 1.60 to 2.89%) | ss_cold, 3.0 V, 200 mA | missed |
| Slow fall against erf (`shape_slow_fall`) | at most 1.5% of VIN | 4.12% (tt 1.99 to 3.10%) | ss_hot, 3.0 V, 200 mA | missed |
| Slow-mode margin under the trapezoid, 200 to 500 MHz (`spectrum_slow`) | at least 10 dB | 1.67 dB (tt 1.93 to 5.26 dB) | ss_hot, 3.0 V, 400 mA | missed |
| Shoot-through, slow and fast (`shoot_slow`, `shoot_fast`) | at most 2% of Iload x T | 0.027% | ss_hot, 3.0 V, 400 mA | met |
| Driver power, slow and fast (`power_slow`, `power_fast`) | at most 25 mW | 10.1 and 11.4 mW | tt, 5.0 V, 300 mA | met |
| Bias loop phase margin (`bias_stability`) | at least 45 deg | 84 deg | ff_cold, 3.0 V | met |
| High-side current during power-up, both supply orders (`startup_hold_off`) | at most 1000 uA | 218 uA | ss_cold, 5.0 V | met |
| First periods after power-up and a reset pulse in tie-up (`startup_first_cycle`) | 0 | 0 | every corner | met |
| Fast-mode margin, 400 to 1000 MHz (`spectrum_fast_hf`, stretch) | at least 10 dB | 1.65 dB (tt 2.25 to 4.61 dB) | ss_cold, 3.0 V, 200 mA | missed, gates nothing |
| Switches at a 1.8 V output, 3.0 V, 400 mA (`function_vout_top`, project row) | 0 | 1 | ss_hot | missed |
| Switches at a 1.0 V output, 5.0 V, 200 mA (`function_vout_bottom`, project row) | 0 | 0 | every corner | met |
| Switches in each mismatch sample, 3.0 and 5.0 V, 300 mA (`function_mm`, project row) | 0 | 0 | tt, five samples | met |
| Switches with the sw_neg trip forced 100 mV up or down (`function_neg_offset_high`, `_low`, project rows) | 0 | 0 | tt, all four | met |
| Mismatch, five fixed-seed samples at 3.0 and 5.0 V, 300 mA (`*_mm` rows) | as the rows above | slow rise 4.31 to 5.19 ns, slow fall 5.32 to 7.02 ns, fast rise 2.63 to 3.28 ns, fast fall 3.00 to 3.73 ns, shape rise 1.49 to 2.53%, shape fall 2.32 to 3.28%, margin 2.9 to 5.7 dB, shoot-through under 0.02% | tt | edge times and shoot-through met, shape and spectrum missed |
| Slow edges on the extracted core (`core_edge_slow`, `signoff/hs_core.toml`) | 4.2 to 7.8 ns | 3.37 ns and 9.17 ns (tt 4.32 to 6.99) | ff_cold 3.0 V 200 mA (rise), ss_hot 3.0 V 400 mA (fall) | missed |
| Largest voltage on a 1.8 V transistor, idle low and in tie-up, tt, ss_hot and ss_cold (`thin_oxide_stress`, project row) | at most 1.95 V | 1.80 V, the logic supply | tt, 3.0 and 5.0 V | met |
| The same at ff_cold (`thin_oxide_stress_ff`, project row) | at most 1.95 V | 1.98 V, the logic supply | ff_cold, 3.0 and 5.0 V | missed, VDD itself is 1.98 V there |
| Model against transistors (`model_agreement`) | at most 3 dB | not built | | pending |
| Sequencer bench, reset test, slack and routing (`sequencer_*`) | | not built | | pending |

Every stage run of that sign-off run reached its DC operating point, with the inductor and the output at their steady-state start (see "Operating point reached only through the transient fallback").

No 1.8 V transistor of the driver carries more than the logic supply. Each thin current sink whose drain would otherwise follow AVIN (the plateau replicas, the pre-charge throttle bias, the clamp replica and the slow-charge mirror) sits under a thick cascode with its gate on VDD. `stress_dc` powers the whole driver up with the enables of idle low and of tie-up held, lets it settle, and prints the largest VDS, VGS, VGD and VGB of every 1.8 V transistor (461 of them). The phases in between, which last only while an edge runs, are not read. The kit allows 0 to 1.95 V on these devices (SKY130 device documentation, "1.8V NMOS FET"), and the specification's logic supply reaches 1.98 V at ff_cold, so every inverter on VDD is over that limit there by the supply alone.

## The drawn high-side core

![hs_core layout](doc/hs_core_layout.png)

`layout/hs_core.py` draws the high-side core with klayout.db alone: the normal-charge, pre-charge, normal-discharge and pre-discharge arrays with their references in the middle and dummies at the ends, the plateau replicas, the fine approach, the triode detector and the three arm level shifters, with guard rings around the AVIN-side devices and every port labelled on metal in the top cell. `make layout` writes `build/layout/hs_core.gds` (not in git), and `make doc/hs_core_layout.png` the picture above. `signoff run signoff/hs_core.toml` (clean-clone CI of commit 75c07ad, 2026-12-21) finds it free of DRC errors in the kit's KLayout deck and in Magic, matched by netgen (197 devices, 32 ports), 122,572 um² in area with 7.37 pF of extracted wiring capacitance. Its planted fault, one normal-charge unit without its drain vias (`tests/faults/layout_open_unit.patch`), is caught by its LVS. Its one row, `core_edge_slow`, runs the whole slow-mode stage on the extracted core (`core_edges`): the edges take 3.37 to 9.17 ns over the corners (tt 4.32 to 6.99 ns) with no faulty period, so it is missed as `edge_slow_rise` and `edge_slow_fall` are.

## Using it

Two commands set everything up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, compiles the sequencer, draws the high-side core, simulates the stage at typical in slow and fast mode on the schematic, prints the figures and writes `build/demo_slow.png` and `build/demo_fast.png` (node, gates and gate current by segment) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs these tools on the machine: `signoff` (the sign-off command; read `signoff help`), ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Magic, Netgen and KLayout (for `signoff/hs_core.toml`), Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is what CI accepts until the specification is built. CI runs `.ci/run` in a clean clone with an empty HOME. On 2026-12-21 (commit 75c07ad) it took 85 minutes (5115 s) on an 8-core machine, with `make demo` sharing the machine for a few minutes, and ended `SIGNOFF OPEN` for both configurations: every failing row is on the pending list, and all three planted faults were caught. `signoff/driver.toml` took 68 minutes of that (spec 3847 s, faults 222 s), and the rest went to the set-up, pytest and `signoff/hs_core.toml`. A slow-mode stage run costs about 120 to 230 s of CPU on the schematic and about 400 s on the extracted core, both with KLU and a 50 ps step. In fast mode at tt, 4.0 V and 300 mA a 10 ps step moved the rise and fall by 0.002 ns and the 400 to 1000 MHz margin by 0.013 dB against 50 ps, for 285 s of CPU against 117 s, so the stage runs use 50 ps.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `edge_driver.spice` is the top level |
| `rtl/` | `edge_sequencer.sv` |
| `tb/` | ngspice benches, the d_cosim wrapper of the sequencer (`sequencer.spice`, `cosim/`) |
| `layout/` | `hs_core.py`, the drawn high-side core |
| `measure/` | `nodewave.py` (edge time, shape, spectrum, shoot-through, power, edge faults), `powerup.py` and `stress.py` (largest voltages on the 1.8 V transistors) |
| `signoff/` | sign-off configuration, copies of the locked limits, `pending` |
| `tests/` | pytest, directed Icarus test of the sequencer (`rtl/`), inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | design review, failure notes, crossed corners of the block benches, layout picture |
