# A level shifter with its latch reversed still switches

With the latch PMOS gates tied to their own drains instead of across, the latch no longer regenerates, and the node on the pulled-down side settles part-way between the NMOS and the diode-connected PMOS. The AVIN output inverters still restore usable levels, so the stage switches correctly at tt at 3.0 and 5.0 V and 200 and 400 mA (`stage_slow`, 0 faulty periods), at the cost of static current in every shifter whose input is high.

We found this while choosing the planted fault for `function_typical`. The planted fault is therefore the OUT inverter wired to the wrong latch node, which inverts every enable that uses OUT and fails every typical run. The reversed latch is not caught by any row today; the power rows hold it under 25 mW.
