Design review
=============

The plan of the driver was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They worked concrete cases through it by hand and with the kit's model
cards, and reported only faults they could show. The plan was fixed before design started. A second
set of cases came later from reading the plan again and from the circuit's runs; those are the D
rows.

Severity is "breaks" where a specification row fails as planned, and "risk" where the case shows a
field failure or a thin margin that no row would catch.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow mode at 3.0 V and 400 mA with pre-charge and normal-charge both fully on at lift-off.
       The node leaves the diode level at twice the erf peak slope with a sharp corner, and the
       10 to 90% time comes out near 3 ns.
     - breaks edge, shape and spectrum rows
     - The gate current is shaped like a bell. A plateau replica throttles the pre-charge away before
       lift-off, the normal-charge starts small and ramps through slewed cascodes, and the segments
       hand over with RC slews.
     - ``stage_slow`` and ``stage_fast`` at tt
   * - R2
     - The gate-drain capacitance was taken from the NMOS overlap figure. The PMOS card gives
       about 0.2 fF/um, so every slope ran 20 to 25% fast.
     - risk to edge rows
     - Segment units sized from the PMOS card (0.04 mA/V times VIN a unit).
     - ``stage_slow`` edge rows
   * - R3
     - The spectral budget was set for a 6 ns edge. At 7.8 ns the fixed diode steps and ringing
       take a larger share.
     - breaks ``spectrum_slow``
     - Budget at 7.8 ns, every hand-over slewed with a time constant of 2 ns or more.
     - ``spectrum_slow`` at ss_hot, 3.0 V
   * - R4
     - Falling edge at ss_cold. Comparator, logic, buffer and level shifter add up to 2.65 ns
       before the pre-discharge drops, against 1.5 ns of a 3 ns edge.
     - breaks ``edge_fast_fall``
     - The drop-out steers the pre-discharge into a dump switch driven from VDD, so no level
       shifter sits in the path. One mid tap for each mode.
     - ``edge_fast_fall`` at ss_cold and ff_cold
   * - R5
     - ss_hot, 3.0 V, 400 mA. The on level sits near 2.75 V and ``above_top`` at 90% may never
       trip, so the sequence hangs in phase 2 and ignores PWM low.
     - breaks function rows
     - ``above_top`` near 80%. Every waiting phase has a CLK-count timeout and PWM low leaves
       phases 1 to 3.
     - ``function_slow`` at ss_hot; the directed sequencer test with ``above_top`` stuck low
   * - R6
     - Tie-down at 10% of VIN lifts GH while the node is still 1 V above the diode level, so the
       inductor slews the rest of the edge at tens of V/ns.
     - breaks ``spectrum_slow``
     - The tie-down waits for ``sw_neg``. The discharge current tapers before the diode takes over.
     - ``spectrum_slow`` and ``shape_slow_fall`` at every corner
   * - R7
     - A fast approach of GL to Vth + 0.1 V drops the node 0.4 V in 1 ns at 400 mA.
     - breaks ``spectrum_slow``
     - The fast approach stops at a replica clamp where the low side still carries the largest
       valley current. The slow segment runs until the diode conducts.
     - ``spectrum_slow`` at 200 and 400 mA
   * - R8
     - A reset pulse during tie-up releases into idle low and turns the low side on with GH still
       low, about 9 A of shoot-through.
     - breaks function
     - Reset leaves into tie-down. The low side engages only through ``gh_high``.
     - the directed sequencer test; ``powerup``
   * - R9
     - VIN up before VDD leaves every level shifter in its off state and GH floats near 0.84 PVIN.
     - risk
     - The tie-down level shifter powers up with the tie on. Bleeders hold GH to PVIN and GL to PGND.
     - ``startup_hold_off``, printed for each supply order
   * - R10
     - A 5.5 us power-up run at a 10 ps step takes about 16 minutes, and CI runs over its aim.
     - risk to CI time
     - Power-up ramps in 1 us at a coarser step. A stage run covers one period.
     - the CI time in README
   * - R11
     - At ss_cold and 3.0 V the low side off to lift-off takes 12 ns against 10 ns budgeted at 5.0 V.
     - risk to timing
     - Timing budgeted at 3.0 V with 15 ns to lift-off and 45 ns a sequence.
     - ``function_slow`` at ss_cold, 3.0 V, 400 mA
   * - R12
     - Reference branches of one unit each from AVIN draw about 4 mW at 5.0 V.
     - risk to power rows
     - Reference branches at 1/8 of a unit or less.
     - ``power_slow``, ``power_fast``
   * - D1
     - The plateau replica ignores the load current. At 3.0 V the plateau moves 0.3 to 0.4 V
       between 200 and 400 mA, so a fixed throttle either leaves the normal segment a long approach
       at 400 mA or lets the pre-charge run into the lift-off at 200 mA.
     - breaks edge, shape and spectrum rows
     - The approach now ends on the switch current. A fine approach pulls GH with the error between
       the held valley current and a sense of the switch current, so it stops near 60% of the valley
       current at every load (see R16). At tt the slow rise spans 3.8 to 4.9 ns over 3.0 to 5.0 V and
       200 to 400 mA, against 2.5 to 8.9 ns before.
     - ``stage_slow`` edge rows at 200 and 400 mA
   * - D2
     - In fast mode the edge takes 3 to 4 ns, but a synchronised phase change takes 8 to 12 ns, so
       the drop-out and tie-up terms of the clocked phases are not armed when the comparators fire.
     - breaks fast rows
     - Edge progress is held in set-reset flags that the comparators set directly, each armed by
       the one before, and the clocked machine follows and clears them.
     - the directed sequencer test (fast periods); ``stage_fast``
   * - D3
     - A 1.8 V output from 3.0 V at 400 mA leaves PWM low for about 37 ns, and a PWM high that
       arrives before idle low waited there, so the high side started late every period.
     - breaks function at the top of the output range
     - PWM high in low-side engage, or in tie-down once ``gh_high`` is true, goes straight to
       low-side release. The project's own rows run the stage at 1.8 V and 1.0 V output.
     - ``function_vout_top``, ``function_vout_bottom`` at every corner
   * - D4
     - A stage whose low side never turns on passes every function row and improves the others,
       because the node still makes one full rise and fall.
     - risk (the converter loses over 100 mW in the body diode)
     - ``edge_faults`` also counts a period whose low-side gate is not near AVIN, or whose node
       still sits at the diode level, in the middle of a low time long enough to judge.
     - ``tests/test_nodewave.py``; the planted level shifter fault is caught this way
   * - D5
     - ``sw_neg`` asserts at -0.35 V and, with 200 mV of hysteresis and 100 mV of offset, can stay
       high at the -0.1 V of idle low. The next release then ends at once, with GL still high.
     - breaks shape and shoot-through rows at some mismatch draws
     - Release accepts ``sw_neg`` only if it was low on entry, and otherwise waits for ``gl_below``.
       The stage also runs with the trip forced 100 mV either way at the node.
     - the directed sequencer test; ``function_neg_offset_high`` and ``function_neg_offset_low``
   * - D6
     - Every segment slew was an RC section fed straight from a kit ``buf_2``, whose pull-up is
       4.3 kohm at tt and twice that at ss_cold and 1.62 V, so the slews nearly doubled there. At
       ss_cold, 5.0 V and 200 mA the fast rise took 20.4 ns and missed the 60 ns from PWM high.
     - breaks ``function_fast`` and ``startup_first_cycle`` at ss_cold, and edge rows at every corner
     - An enable driver sets each slew with res_high_po legs behind strong switches, matched to the
       buffer at typical, and halves the legs' resistance in fast mode. The fast approach of GL
       takes the logic's edge directly.
     - ``enable_driver_tb`` at every corner; ``function_fast`` and ``startup_first_cycle`` at ss_cold
   * - D7
     - Five thin-oxide bias sinks hang straight from AVIN-side PMOS diodes and carry up to 3.73 V
       (ss_hot, 5.0 V).
     - risk (oxide stress, drift of the replicas)
     - A thick cascode with its gate on VDD under each.
     - ``thin_oxide_stress``, ``thin_oxide_stress_ff``
   * - R13
     - At 3.0 V and 400 mA the fast approach of GL to a gate-level clamp already needs 0.35 V across
       the low side, so it carries the node to the ``sw_neg`` level before the slow segment starts.
     - breaks ``spectrum_slow``
     - To be built: the fast approach ends on the node and ``sw_neg`` is armed only once the slow
       segment runs. The low side still stops at its replica clamp.
     - ``spectrum_slow`` at 3.0 V, 400 mA; open on the pending list
   * - R14
     - The gap that GH crosses before lift-off does not scale with VIN but the approach currents do,
       so a bell timed from phase-1 entry lifts off 4 ns apart between 3.0 and 5.0 V.
     - breaks shape and spectrum rows at one end of VIN
     - The approach ends on the switch current (fine approach), so only the last margin is crossed
       at the lift-off current at both ends of VIN. The bell is still enabled at phase-1 entry
       behind its two-section slew, because a bell started by the lift-off detector came too late
       (attempt 1 in "Gaussian edge: three attempts at the shape and spectrum rows"). The stage
       bench prints the gate current at lift-off as a share of the peak (``gate_lift_rise_pct``).
     - ``shape_slow_rise`` and ``spectrum_slow`` at 3.0 and 5.0 V; open on the pending list
   * - R15
     - The Miller capacitance near the on level is 1.3 to 2.5 times its mid-edge value, so a bell
       that falls after mid-edge stretches the rise past 7.8 ns at ss_hot.
     - breaks ``edge_slow_rise`` at ss_hot, and ``shape_slow_rise``
     - The rise code holds from lift-off to the triode entry, which a triode detector finds by node
       level against GH, and the current-limited tie-up lands the edge.
     - ``edge_slow_rise`` and ``shape_slow_rise`` at ss_hot, 3.0 V, 400 mA
   * - R16
     - Every stage bench measures the first period after reset, so a plateau target sampled at the
       previous lift-off always runs on its default.
     - breaks edge, shape and spectrum rows at one load
     - The valley current is sensed in a matched unit of the low side while it conducts before the
       edge and held (valley_sense), and the fine approach compares the switch current with it.
     - ``edge_slow_*`` and ``shape_slow_*`` at 200 and 400 mA
   * - R17
     - A ``sw_neg`` level taken from the VIN ladder moves from -0.35 V at 3.0 V to -0.58 V at 5.0 V,
       below the diode level at 125 C once offset and hysteresis are added.
     - risk (diode conduction, shortest PWM low)
     - The level comes from a fixed reference, a copy of the node string less a sink from NBIAS.
       Over the corners and 30 mismatch samples the trip still spans -0.50 to -0.08 V against
       -0.45 to -0.2 V, so this stays open ("sw_neg trip points leave the -0.45 to -0.2 V window").
     - ``comparator_mm_tb`` at ss_hot and ff_cold; ``function_neg_offset_high`` and
       ``function_neg_offset_low``
