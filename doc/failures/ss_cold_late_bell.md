# Late bell at ss_cold

At ss_cold the rising edge came late and, in fast mode, sagged in the middle. In the sign-off run on the schematic before the fix, the slow rise took 7.3 to 12.4 ns there and the fast rise up to 20.4 ns, and in fast mode at 5.0 V and 200 mA the rise did not finish within the 60 ns that nodewave allows from PWM high, so `function_fast` and `startup_first_cycle` failed there. The design before the fine approach passed both rows, because its codes and slews were shorter.

Every segment slew is an RC section on an enable, and the enables came straight from the logic's kit buffers (`sky130_fd_sc_hd__buf_2`). The buffer's pull-up is not small against the section. Into 1 kohm and 1 pF it gives a time constant of 5.3 ns at tt, 4.9 ns at ff_cold and 9.1 ns at ss_cold with 1.62 V (`enable_driver_tb`, which prints the bare buffer beside the driver), so every slew nearly doubled at ss_cold. The largest normal-charge bit (16 units) drives its cascode gates as well as the section, and its enable pin rose with a time constant of about 15 ns there. The fast approach of GL shared its gate with the slow discharge's section, so PWM high to `gl_below` took 32 ns at ss_cold, 5.0 V and 200 mA, against the 15 ns budget.

The fix is a driver in front of each slewed enable (`enable_driver`): two inverters whose output legs are strong switches behind res_high_po resistors, sized to match the kit buffer at typical, so the kit's resistor and capacitor corners and not the logic supply set the slews. In fast mode a second pair of legs halves the resistance of the high-side enables, so the fast edge gets its own, shorter slews. The fast approach of GL now takes the logic's edge directly, and only the slow discharge sees the slewed copy.

Measured with `signoff sim` on the schematic (stage benches) before and after:

| Run | Before | After |
|---|---|---|
| stage_fast, ss_cold, 5.0 V, 200 mA | rise 20.4 ns, 1 faulty period | rise 5.40 ns, no fault |
| stage_slow, ss_cold, 5.0 V, 200 mA | rise 12.4 ns | rise 6.41 ns |
| powerup, ss_cold, 5.0 V | 2 faulty periods | none |
| stage_slow, tt, 4.0 V, 300 mA | rise 4.41 ns, fall 5.97 ns, margin 3.4 dB | rise 4.77 ns, fall 6.10 ns, margin 3.8 dB |
| stage_fast, tt, 3.0 V, 400 mA | rise 4.23 ns, fall 4.25 ns (with the driver, slow legs only) | rise 2.95 ns, fall 4.06 ns |
| stage_fast, tt, 5.0 V, 200 mA | | rise 3.06 ns, fall 2.83 ns |
| stage_slow, ss_hot, 3.0 V, 400 mA | fall 8.86 ns | fall 9.14 ns |
| stage_fast, ff_cold, 3.0 V, 200 mA | rise 1.73 ns | rise 1.66 ns (operating point through the transient fallback) |

The ss_hot fall is limited by the discharge mirror's headroom at 3.0 V and not by its slews, and the ff_cold fast rise lifts off with 81% of the peak gate current, so both stay open.
