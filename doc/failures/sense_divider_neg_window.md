# sw_neg trip points leave the -0.45 to -0.2 V window

The sw_neg level is the IREF mirror's current times a res_high_po copy of the node string, so it follows the resistor's corner and temperature: the centre is -0.24 V at ff_cold and -0.35 V at ss_hot against -0.29 V at tt (`comparator_mm`, mean of 30 samples). With 92 to 186 mV of hysteresis and 91 to 98 mV of offset (3 sigma, reference sink included) the trip points reach -0.50 V at ss_hot and -0.08 V at ff_cold. The corner spread of I R alone (0.83 to 1.21 of typical) and 100 mV of hysteresis already fill the 250 mV window, so no centring fits it; this is open. A level taken from VDD (1.62 to 1.98 V, so ±10%) would halve the corner part.
