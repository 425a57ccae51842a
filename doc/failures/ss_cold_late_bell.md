# Late bell at ss_cold

At ss_cold the rising edge comes late and, in fast mode, sags in the middle. In the sign-off run on the schematic, the slow rise takes 7.3 to 12.4 ns there and the fast rise up to 20.4 ns, and in fast mode at 5.0 V and 200 mA the rise does not finish within the 60 ns that nodewave allows from PWM high, so `function_fast` fails there. On the extracted core (17 slow and 17 fast runs before that run was stopped, see "Extracted core too slow for every stage run") the slow rise takes up to 15.9 ns and three periods miss the 60 ns: slow mode at 5.0 V and 400 mA and fast mode at 3.0 and 5.0 V and 200 mA. The design before the fine approach passed both function rows there.

Two delays add up. The low side releases slowly at ss_cold (on the extracted core at 5.0 V and 400 mA, GL falls from 5 V to the gl_below level between 12 and 31 ns after PWM high, against 6 to 19 ns at tt), so the pre-charge starts about 42 ns after PWM high. The normal-charge bell then starts through its two-section RC, and at ss_cold with high passives and thick-oxide thresholds near 1 V out of a 1.62 V VDD, the cascode gates need most of the swing before any current flows. In fast mode at 5.0 V and 200 mA on the extracted core, the coarse and fine pre-charge still carry most of the gate current when the node passes `above_mid`, where the pre-charge drops, and the normal current has not ramped yet, so the gate current falls from 3.4 mA to almost nothing and the node sags from 3.1 to 2.6 V before the bell takes over.

This is open. The bell's start has to be independent of the thick-oxide threshold (a cascode gate pre-charged to just under threshold failed for the reasons in attempt 3 of "Gaussian edge: three attempts at the shape and spectrum rows"), and the low-side release at ss_cold needs its own look.
