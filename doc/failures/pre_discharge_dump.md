# Pre-discharge dump pulled GH down

The first pre-discharge stopped at mid-edge by dumping the mirror output (pxo) to ground through a 100 um thick NMOS. The throttle between pxo and GH is an NMOS whose source is GH, so with pxo at ground it conducts backwards whenever its gate (tgh, near AVIN) is a threshold above GH. In mismatch sample 1 at tt and 300 mA (CI run, 3.0 and 5.0 V), the saved currents show up to 9 mA through the throttle while GH fell to ground against 1 to 2 mA of normal discharge. The high side turned back on during PWM low, the node rose to the on level again for about 30 ns, and the timeout's tie-down finally snapped GH with 33 mA. The same path sank 7.4 mA from GH about 12 ns after each falling edge in the fast demo run while the tie-down sourced into it, so GH dipped from 4.0 to 3.82 V.

The dump now pulls the cascode gates of the pre-discharge references (ngq0 to ngq4) to ground with a small thin NMOS each. The reference current stops within about a nanosecond, the mirror output simply loses its drive, and nothing connects GH to ground. The mirror output switch and its slew RC were removed.
