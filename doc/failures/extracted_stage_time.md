# Extracted core too slow for every stage run

The plan was to simulate the extracted high-side core in every stage run of `signoff/driver.toml`. Magic extracts each unit and finger of the segment arrays as its own device, so the core's 194 schematic instances (most with `m`) become 956 transistors and 1070 wiring capacitors, and ngspice evaluates every one of them. A slow-mode stage run at tt, 5.0 V and 400 mA took 909 s on the extracted core against about 190 s on the schematic, and 465 s once KLU was back. The power-up bench, 3.25 us at a 0.1 ns step, ran past 17 minutes on the extracted core and was still going when the run was stopped. With 104 runs in the configuration, CI on 8 cores would have taken well over two hours against its 60 minutes.

The stage runs of `signoff/driver.toml` therefore simulate the schematic of hs_core, and the extracted core is simulated by `core_edges` in `signoff/hs_core.toml` (the whole slow-mode stage at 3.0 and 5.0 V, 200 and 400 mA, at every corner), which holds the `core_edge_slow` row. The wire-load estimates of the core are gone from its schematic, so the schematic runs see no wiring capacitance in the core. Before the run was stopped, 17 slow-mode and 17 fast-mode stage runs had finished on the extracted core; their figures are in the README next to the schematic ones. This is open until a stage run on the extracted core fits the CI budget, for example with unit arrays extracted as merged devices.
