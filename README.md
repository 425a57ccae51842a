# espalier-edge: Gaussian-edge switching-node driver

espalier-edge drives the power switches of a 4 MHz buck converter in SKY130 so that the switching node follows an error-function edge instead of a ramp. The input is 3.0 to 5.0 V, the logic supply 1.8 V, and a pin selects 6 ns or 3 ns edges. In slow mode the node's harmonics from 200 to 500 MHz are meant to sit at least 10 dB under those of a trapezoid with the same 10 to 90% time.

The edge is shaped in feed-forward. Binary current segments pull the high-side PMOS gate (GH) through its Miller plateau, and each segment is switched through an RC-slewed cascode, so the gate current and with it the node slope rise and fall like a bell. A throttled pre-charge brings GH to the plateau, a small normal-charge current lets the node leave the diode level, the normal-charge steps up when a comparator sees the node leave and steps down at mid-edge, and a slewed tie-up lands it. The falling edge mirrors this with pre-discharge and normal-discharge sources from AVIN. The low-side gate (GL) has its own slow segments, which round the body-diode steps before and after each edge.

## Block diagram

```
 VIN 3.0-5.0 V ──┬──────────────── PVIN ──────────┐
 (AVIN, PVIN)    │                                 │ high side, pfet_g5v0d10v5 x120
 IREF 10 uA ──> vin_bias ──IHS∝VIN──> hs_core ──GH─┤
                 │                  (hs_segments,  ├──── SW ──> 1 uH ──> VOUT (10 uF)
                 │                 arm shifters)   │
                 └──ILS──> ls_segments ─────GL─────┤ low side, nfet_g5v0d10v5 x60
                              ▲        ▲           │
 CLK, PWM, FAST, RST_N ──> edge_sequencer (SystemVerilog, d_cosim in the benches)
                              ▲  enables, codes
       sw_neg, above_mid, above_top <── node_comparator x3 <── sense_divider <── SW, AVIN
       gl_below, gl_above, gh_high  <── dead_time <── GH, GL
       tie_switches (GH and GL ties, bleeders), level_shifter x3 for the AVIN-side ties
```

## Results

All figures below come from the schematic (no block is drawn yet), simulated in ngspice with the sequencer in the loop. They were made on 2026-12-19 with `signoff sim signoff/driver.toml BENCH --corner CORNER`, one bench at one corner, over the conditions that each row names (VIN 3.0 and 5.0 V, load 200 and 400 mA, corners tt, ss_hot, ss_cold and ff_cold), and `make check` repeats them in `signoff run`, whose full table lands in `build/signoff/driver/spec/table.md`. The worst value over corners and conditions is given. At tt, 4.0 V and 300 mA (`make demo`, schematic) the slow edges take 6.4 ns (rise) and 6.7 ns (fall) with shape errors of 5.1% and 3.3% and a spectral margin of 1.1 dB, and the fast edges take 2.6 and 3.5 ns.

![Slow-mode edges and gate currents by segment](doc/stage_slow_tt.png)

The plot above comes from `make demo` (schematic, tt, 4.0 V, 300 mA, slow mode). The lower panels show the current that each segment puts into GH. The node leaves the diode level with the phase-1 normal current already flowing, which is the slope step that costs the spectral margin.

| Row | Limit | Worst | Where (corner, VIN, load) | Status |
|---|---|---|---|---|
| Slow mode switches at typical (`function_typical`) | 0 faulty periods | 0 | tt, all four | met |
| Slow mode switches at every corner (`function_slow`) | 0 | 0 | every corner | met |
| Fast mode switches at every corner (`function_fast`) | 0 | 0 | every corner | met |
| Slow rise, 10 to 90% (`edge_slow_rise`) | 4.2 to 7.8 ns | 2.07 ns (range 2.07 to 8.05) | ff_cold, 5.0 V, 200 mA | missed |
| Slow fall (`edge_slow_fall`) | 4.2 to 7.8 ns | 9.74 ns (range 5.05 to 9.74) | ss_hot, 3.0 V, 400 mA | missed |
| Fast rise (`edge_fast_rise`) | 2.1 to 3.9 ns | 6.53 and 1.60 ns | ss_cold and ff_cold, 5.0 V, 200 mA | missed |
| Fast fall (`edge_fast_fall`) | 2.1 to 3.9 ns | 5.30 ns (range 2.58 to 5.30) | ss_hot, 3.0 V, 400 mA | missed |
| Slow rise against erf (`shape_slow_rise`) | at most 1.5% of VIN | 7.6% (best 2.3%) | ss_cold, 5.0 V, 200 mA | missed |
| Slow fall against erf (`shape_slow_fall`) | at most 1.5% of VIN | 4.7% (best 2.2%) | ss_hot, 3.0 V, 400 mA | missed |
| Slow-mode margin under the trapezoid, 200 to 500 MHz (`spectrum_slow`) | at least 10 dB | -2.3 dB (best 3.7 dB) | ss_cold, 5.0 V, 200 mA | missed |
| Shoot-through, slow and fast (`shoot_slow`, `shoot_fast`) | at most 2% of Iload x T | 0.011% | ss_hot, 5.0 V, 200 mA | met |
| Driver power, slow and fast (`power_slow`, `power_fast`) | at most 25 mW | 9.7 and 10.4 mW | tt, 5.0 V, 300 mA | met |
| Bias loop phase margin (`bias_stability`) | at least 45 deg | 84 deg | ff_cold, 3.0 V | met |
| High-side current during power-up, both supply orders (`startup_hold_off`) | at most 1000 uA | 228 uA | ss_cold, 5.0 V | met |
| First periods after power-up and a reset pulse in tie-up (`startup_first_cycle`) | 0 | 0 | every corner | met |
| Fast-mode margin, 400 to 1000 MHz (`spectrum_fast_hf`, stretch) | at least 10 dB | -1.4 dB | ss_cold, 5.0 V, 200 mA | missed, gates nothing |
| Switches at a 1.8 V output, 3.0 V, 400 mA (`function_vout_top`, project row) | 0 | 1 | ss_hot and ss_cold | missed |
| Switches at a 1.0 V output, 5.0 V, 200 mA (`function_vout_bottom`, project row) | 0 | 0 | every corner | met |
| Mismatch, five fixed-seed samples at 3.0 and 5.0 V, 300 mA (`*_mm` rows) | as the rows above | slow rise 2.48 to 6.79 ns, slow fall 5.78 to 7.87 ns, fast rise 1.97 to 2.76 ns, fast fall 3.03 to 4.02 ns, shape 2.1 to 4.9%, margin -13.7 to 2.4 dB, shoot-through under 0.01% | tt | missed but for shoot-through |
| Model against transistors (`model_agreement`) | at most 3 dB | not built | | pending |
| Sequencer bench, reset test, slack and routing (`sequencer_*`) | | not built | | pending |

Rows that are not met stand in `signoff/pending` with their reasons; design failures and open problems have notes in `doc/failures/`.

## Using it

Two commands set everything up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, compiles the sequencer, simulates the stage at typical in slow and fast mode, prints the figures and writes `build/demo_slow.png` and `build/demo_fast.png` (node, gates and gate current) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs these tools on the machine: `signoff` (the sign-off command; read `signoff help`), ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is what CI accepts until the specification is built. CI runs `.ci/run` in a clean clone with an empty HOME. On 2026-12-20 it took 34 minutes on an 8-core machine (2013 s, of which `signoff run` took 33 minutes) and ended `SIGNOFF OPEN`: every failing row is on the pending list, and the planted fault was caught.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `edge_driver.spice` is the top level |
| `rtl/` | `edge_sequencer.sv` |
| `tb/` | ngspice benches, the d_cosim wrapper of the sequencer (`sequencer.spice`, `cosim/`) |
| `measure/` | `nodewave.py` (edge time, shape, spectrum, shoot-through, power, edge faults) and `powerup.py` |
| `signoff/` | sign-off configuration, copies of the locked limits, `pending` |
| `tests/` | pytest, directed Icarus test of the sequencer (`rtl/`), inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | design review, failure notes |
