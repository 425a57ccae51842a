# Node comparator hysteresis lopsided at ss_cold

The hysteresis current was steered by the analog second-stage node, which sits mid-rail at the trip point, so both steering switches were half on and the two trip points moved unevenly.

Fix: steer from the logic outputs OUT and OUT_B instead. The two trips are now symmetric about the threshold (`comparator_tb`).
