# Level shifter output floated with VIN up first

With VDD at 0 V both latch pull-downs are off. As AVIN ramped, the 20 um switch gate on OUT coupled the latch node up and OUT settled at 1.13 V instead of ground, which half-opens the tie it drives. Two MIM capacitors alone could not outweigh that load.

Fix: a long, weak NMOS keeper on B that turns on as A rises, plus AVIN-side output inverters so that the latch nodes no longer carry the switch gates. OUT now powers up under 20 nV in both supply orders at the locked corners, and under 80 nV at the hot crossed corners (`level_shifter_tb`, see "Crossed corners of the block benches").
