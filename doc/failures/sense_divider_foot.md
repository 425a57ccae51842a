# Sense divider dipped 2.6% near 1 MHz

The foot node had a time constant of 2.4 kohm times 30 pF, much shorter than the node leg's 175 ns. Between the two, the foot stopped following SW before the leg capacitors took over, so SWDIV dipped.

Fix: 72 pF on the foot, which matches the two time constants. Flatness is now 0.8% at tt and 1.1% at ss_cold up to 1 GHz (`divider_tb`).
