==========================================
Note: linearization gain and the lin cell
==========================================

Design
======

Each lin cell is an 11.6u/4u source on VBL under a 0.2u/0.13u switch pair,
with no cascode. VLH comes from a replica of the lin switch over a 3 um rppd
resistor (XRV in ``bias``), which puts the lin source's drain low in triode.
There the lin cell's conductance is 1.3 to 1.4 times the MSB cell's over the
whole swing at ss_cold. The MSB cell's extra unit is a copy of the lin source
under a 0.33u copy of the lin switch, also on VLH, draining into the MSB
cell's common-source node.

Cause of the low gain
=====================

The ``cells`` bench (block tables of one ``cell_msb``, ``cell_lin`` and
``cell_bin`` from the bias block's levels, and a node solve of the array)
reproduced the first cut's whole-DAC figures within 0.003 LSB at all three
corners. Scaling the lin conductance in the solve never took the ratio above
4.9 at ss_cold. Forcing the lin current equal to the extra unit's in the same
tables took it to 12.6, so the limit was the 2.9 % by which the lin current
exceeded the extra unit's, not the conductance shape.

The difference comes from the copy switch. The lin switch's drain is an
output, near 1 V, while the copy's drain is the common-source node, near
0.5 V, so the copy needs a larger gate-source voltage for the same current
and leaves its source's drain lower. A lin source low in triode turns that
shift into a current error, and it grows with the conductance asked of the
cell.

Fix
===

The copy switch is made wider than the lin switch, so it needs less gate
voltage at its lower drain voltage and its source's drain equals the lin
source's. Then the lin source is moved lower in triode with a shorter XRV,
which raises the lin conductance without disturbing the match. A copy width
of 0.36u first matched the currents within 0.3 % at tt and ss_cold. With XRV
at 3 um the match moved, and 0.33u restored it.

Attempts
========

The table below lists the lin cell variants tried on the ``cells`` bench
(``signoff sim signoff/maelin.toml cells --corner C``, schematic, node solve
of the block tables), with the new wide-swing bias from the last two rows on.
The ratio is the predicted single-ended INL with linearization off over on.
The mismatch is the lin current against the extra unit's.

+-----------------------------------------------+-------------------+------------------+
| Lin cell variant                              | Ratio tt/ss/ff    | Mismatch tt/ss/ff|
+===============================================+===================+==================+
| first cut, switch 0.2u on VLH, copy 0.2u,     | 1.39 / 1.09 /     | 1.6 / 2.9 /      |
| XRV 16 um                                     | 1.14              | 2.1 %            |
+-----------------------------------------------+-------------------+------------------+
| switch 0.47u on VDDA and VSWL as a scaled MSB | 0.81 / 0.95 /     | 11.5 / 8.1 /     |
| switch, extra unit under the MSB cascode      | 0.85              | 14.6 %           |
+-----------------------------------------------+-------------------+------------------+
| switch 0.15u on VDDA and VSWL, copy on VDDA   | 1.10 / 1.05 /     | 2.2 / 2.9 /      |
|                                               | 0.99              | 2.8 %            |
+-----------------------------------------------+-------------------+------------------+
| lin source under a VBC-gated device, copy on  | 9.5 / 4.3 / 3.2   | 1.0 / 1.4 /      |
| VBC (ratios at the best scaling of the solve) | (scaled)          | 1.9 %            |
+-----------------------------------------------+-------------------+------------------+
| first cut with a 0.36u copy, XRV 16 um        | 1.49 / 1.17 /     | 0.02 / 0.25 /    |
|                                               | 1.12              | 0.95 %           |
+-----------------------------------------------+-------------------+------------------+
| 0.36u copy, XRV 3 um                          | 6.6 / 6.3 / 1.56  | 0.9 / 1.7 /      |
|                                               |                   | 0.4 %            |
+-----------------------------------------------+-------------------+------------------+
| 0.33u copy, XRV 3 um (kept)                   | 11.4 / 10.9 /     | 0.07 / 0.21 /    |
|                                               | 1.60              | 1.0 %            |
+-----------------------------------------------+-------------------+------------------+

The variant with a VBC-gated device under the lin switch matched the currents
well but could not give the conductance. Its extra unit had the same two
devices in series, whose resistance sits in parallel with the MSB cascode at
the common-source node, and that bounds the lin conductance near the MSB
cell's. A single device between source and output keeps the extra unit's
resistance behind the MSB switch's gain.

Open
====

At ff_hot the lin cell does not follow the MSB cell's steep rise near the
lowest output (0.49 of the MSB conductance there against 0.67 at the supply),
so the ratio stays near 1.6. The MSB switch nears triode there, while the lin
switch, with its source low, stays far from it. The ratio row is judged at
ss_cold, where linearization off is worst, and the single-ended INL at ff_hot
stays far within its limit. The whole-DAC figures are in the README.
