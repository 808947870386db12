==================================================
Note: linearization gain of the first cut
==================================================

Design
======

Each lin cell is a 11.6u/4u source on VBL with a 0.2u/0.13u switch pair and no
cascode. VLH comes from a replica of the lin switch over a resistor, so the lin
source's drain sits at 0.12 V, at the edge of triode. There its current falls
with the output voltage as the MSB cell's does, at 3.5 % of the current. The
MSB cell's extra unit is a copy of the lin source and switch, gated by VLH and
draining into the MSB cell's common-source node, so the extra current tracks
the lin current over corners and the net MSB step stays 32 units.

Sweeps
======

Array-level DC sweeps with ideal switch levels (not kept as benches) gave, at
ss_cold, 0.174 LSB of single-ended INL with linearization off. The table below
lists the trials of the first cut. Each is a full 1,024-code sweep of the array
schematic, so none of them is a figure of the product.

+----------------------------------------+-----------------+------------------+
| Lin cell variant                       | INL on (LSB)    | Ratio off to on  |
+========================================+=================+==================+
| cascoded lin cell, VLH 0.65 V          | 0.109           | 1.6              |
+----------------------------------------+-----------------+------------------+
| no cascode, extra unit trimmed to      | 0.024           | 7.2              |
| 12.2u, VLH tied to VBC                 |                 |                  |
+----------------------------------------+-----------------+------------------+
| no cascode, copied extra unit,         | 0.119           | 1.5              |
| VLH 0.88 V (drain near 0.05 V)         |                 |                  |
+----------------------------------------+-----------------+------------------+
| no cascode, copied extra unit, replica | 0.20            | 1.1              |
| VLH 0.97 V (drain 0.12 V)              |                 |                  |
+----------------------------------------+-----------------+------------------+

The trimmed extra unit reached a ratio of 7.2 at ss_cold but lost it at tt and
ff_hot (0.18 and 0.12 LSB), because the trim only matched the lin and extra
currents at one corner. The replica-set VLH keeps the two currents equal at
every corner, but the lin conductance it leaves is too small. The ``inl``
bench figures of the whole DAC are in the README. Three attempts are recorded
here, so the ratio row stays printed as unmet with its best figure until a lin
cell with both properties is found. The next attempt is a lin switch of fixed
small overdrive from a second replica, so its conductance scales with the
MSB cell's and its drain follows the output.
