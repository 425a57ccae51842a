# Fine approach sense ran outside the approach

The fine approach compares a copy of the valley current with a 1/1500 sense of the switch current. The sense PMOS has its gate on GH, so it conducts whenever the high side is on. Without a switch in its path, it drew current from AVIN for the whole on time, and the error mirror started the next approach from wherever the last on time had left it.

The sense cascode's gate is now the output of a third level shifter driven by the fine-approach enable (bit 4 of the pre-charge code), so the sense draws nothing outside the approach and starts from a defined state.
