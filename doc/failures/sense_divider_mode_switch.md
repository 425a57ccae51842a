# Mid tap settled slowly after a mode change

The first fast tap was a third leg of the mid ladder, grounded by MID_FAST together with its own capacitor. REF_MID stepped at once into fast mode, but back in slow mode it stayed 280 mV low 5 ns after the switch and settled over about 175 ns (hand bench, tt, 4.0 V), because the open switch leaves the capacitor's charge on the tap. Fix: both taps stay biased with 2 pF each, and thick NMOS passes driven to AVIN by a small level shifter select one, so a mode change now moves REF_MID by under 7 mV.
