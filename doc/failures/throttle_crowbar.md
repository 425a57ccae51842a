# Gate-drive paths that fought the ties

In the fast demo run at tt, 4.0 V and 300 mA (schematic), about 12 ns after the falling edge had landed the pre-discharge path sank up to 7.4 mA from GH for about 3 ns while the tie-down sourced 5.9 mA into it, and GH dipped from 4.0 to 3.82 V. During the tie-down itself the pre-charge throttle passed up to 4.3 mA from GH.

The first was the pre-discharge dump, which grounded the mirror output behind the NMOS throttle, so the throttle conducted backwards from GH (see "Pre-discharge dump pulled GH down"). The dump now acts on the reference cascode gates only.

The second was the pre-charge throttle's drain (thr), which the pre-charge sinks leave near ground. When the tie-down pulled GH up to AVIN, the throttle, whose gate sits about 2 V under AVIN, charged thr from GH. A resistor from AVIN now recharges thr between edges. At 100 kohm it was too slow (about 1 pF on thr, so 100 ns) and the throttle still took 4 mA at the tie-down; at 10 kohm thr is back at AVIN within about 30 ns of the approach, and it costs about 0.4 mA only while the pre-charge runs.

In `make demo` after both changes (tt, 4.0 V, 300 mA, schematic), the pre-discharge carries no current from 5 ns after the falling edge on, GH stays at 3.96 V or more in fast mode, and the pre-charge throttle passes at most 1.3 mA (slow) and 1.0 mA (fast) for under a nanosecond at the tie-down, which is the displacement current of its own capacitance as GH jumps.
