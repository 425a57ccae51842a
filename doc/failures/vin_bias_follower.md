# Bias follower out of gate drive at ss_cold

With its body on ground, the g5v0d10v5 NMOS follower that sets AVIN/10 across the bias resistor needed about 1.5 V of gate at ss_cold and 5.0 V. A VDD-domain amplifier cannot reach that at VDD = 1.62 V.

Fix: the follower body is tied to its source (W 100 um) and the amplifier has two stages. The gate now sits at 1.36 V there, and the loop keeps 84 degrees of phase margin or more at the locked corners and 81 degrees at the crossed ones (`bias_loop`). Note that this follower needs an isolated p-well (deep n-well) when it is drawn.
