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

All figures below come from the schematic (no block is drawn yet), simulated in ngspice with the sequencer in the loop. They are from `signoff run signoff/driver.toml` on 2026-12-19, worst case over the corners and conditions that each row names. The full table of that run is in `build/signoff/driver/spec/table.md` after `make check`.

RESULTS_TABLE

Rows that are not met stand in `signoff/pending` with their reasons; design failures and open problems have notes in `doc/failures/`.

## Using it

Two commands set everything up on a fresh machine:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, compiles the sequencer, simulates the stage at typical in slow and fast mode, prints the figures and writes `build/demo_slow.png` and `build/demo_fast.png` (node, gates and gate current) |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs these tools on the machine: `signoff` (the sign-off command; read `signoff help`), ngspice 45 with d_cosim and Icarus's libvvp, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is what CI accepts until the specification is built. CI runs `.ci/run` in a clean clone; CI_TIME.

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
