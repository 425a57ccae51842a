# Thin-oxide bias sinks under AVIN

The kit's 1.8 V transistors are specified for 0 to 1.95 V on every terminal pair (SKY130 device documentation, "1.8V NMOS FET", operating voltages where the SPICE models are valid). Five NBIAS and ILS sinks of `nfet_01v8` had their drains straight on the gate-drain node of a `g5v0d10v5` PMOS diode hung from AVIN, so each drain sat one or two PMOS source-gate voltages under AVIN with no thick device in between. They are bias branches, so the stress was DC and lasted in every state of the driver.

| Block | Sink | Drain node | Largest terminal voltage, 5.0 V input |
|---|---|---|---|
| hs_segments | XMRA | rbias, diode of XMR3 | 3.73 V (VDS, ss_hot) |
| ls_segments | XMCA | cbias, diode of XMCB | 3.72 V |
| ls_segments | XMSR | sr, diode of XMSP | 3.25 V |
| hs_segments | XMRB | tgl, under the XMR1 and XMR2 diodes | 3.24 V |
| hs_segments | XMRC | rep_high, diode of XMR6 | 2.92 V (ff_cold) |

With a 3.0 V input every 1.8 V device stayed within its own supply. No bench read device voltages, and BSIM4 simulates a 1.8 V device at 3.7 V without complaint, so the stage runs only showed a driver that switched. On silicon the gate-drain oxide of exactly the replicas that set the plateau and clamp levels would have been overstressed, and in simulation their currents at a high input came from models outside their valid range.

## Cause

The segment units and the node comparator's bias were built with a thick cascode above each thin mirror device. The plateau replicas, the pre-charge throttle bias, the clamp replica and the slow-charge mirror were added later as single thin sinks, and no check looked at their drains.

## Fix

Each of the five sinks now sits under a `nfet_g5v0d10v5` cascode with its gate on VDD (XMRAC, XMRBC, XMRCC in hs_segments, XMCAC and XMSRC in ls_segments), as the comparator's AVIN bias does. The sink's drain then stays under VDD minus the cascode's gate-source voltage, whatever AVIN. At ss_cold and 3.0 V the tgl chain leaves only 0.6 V, under VDD minus the cascode threshold, so the cascodes are made wide enough to pass their current in triode there (tgl moved by 2 mV). The three cascodes in `hs_core` are drawn in the thick strip.

The stress bench `stress_dc` powers up the whole `edge_driver` with the enables of idle low and of tie-up held, lets it settle and prints the largest VDS, VGS, VGD and VGB of every 1.8 V transistor (`measure/stress.py`). The phases in between, which last only while an edge runs, are not read. Its figures, from `signoff sim` on the schematic:

| Corner | Before, 3.0 / 5.0 V | After, 3.0 / 5.0 V |
|---|---|---|
| tt | 1.80 / 3.66 V | 1.80 / 1.80 V |
| ss_hot | 1.77 / 3.73 V | 1.62 / 1.62 V |
| ss_cold | 1.62 / 3.53 V | 1.62 / 1.62 V |
| ff_cold | 1.98 / 3.63 V | 1.98 / 1.98 V |

After the change no 1.8 V device sees more than its logic supply. At ff_cold that supply is 1.98 V (1.8 V plus 10%), itself over the kit's 1.95 V, so every inverter on VDD reads 1.98 V there and `thin_oxide_stress_ff` stays on the pending list. Without the excess current that the thin sinks drew at high drain voltage, the replica levels rose slightly at 5.0 V over the four corners: rbias by 37 to 49 mV, tgl by 14 to 24 mV, rep_high by 71 to 87 mV, sr by 56 to 84 mV and cbias by 33 to 44 mV. At 3.0 V they moved by 28 mV at most.

A Newton operating point of the whole driver failed at ff_cold and 5.0 V and, with other start guesses, at ss_cold and 3.0 V, and ngspice's transient fallback stopped before the 3 pF on tgh had charged. The bench therefore reaches each state by a ramped transient of 4 us and checks that the largest voltages move by less than 10 mV over the last 0.5 us. With KLU that transient stopped on "timestep too small" at ff_cold and 3.0 V, so the deck uses the sparse solver, as the power-up bench does.
