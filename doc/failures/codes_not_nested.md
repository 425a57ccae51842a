# Codes that did not nest

A normal-charge bit turns on through its two-section slew but turns off much faster through its drop-out switch. When one step of the bell swapped bits, for example 12 (01100) to 14 (01110) or 10 to 13, the bits that left dropped at once and those that joined came in late, so the gate current dipped for about the slew time in the middle of the edge, which showed as a bump in the node and a lower spectral margin in the stage runs at tt.

Every later code of an edge now only drops bits of the one before (rise 10, 8, 8, 8 and fall 15, 13, 5 in slow mode; 22, 18, 16, 16 and 28, 24, 8 in fast mode), so a step is a clean reduction.
