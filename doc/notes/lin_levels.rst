========================================
Note: lin switch levels left a slow tail
========================================

Cause
=====

With the lin source drain set to 0.05 V, VLH came out at 0.72 V and VLL at
0.45 V. The off lin switch then had 0.37 V of gate drive over its 0.1 V source
and stayed half on, and the lin cells' source node crept over 15 ns after each
full-scale step. The ``settle`` bench read 14 ns and ``func`` read a 2 LSB bow.

Fix
===

The lin source drain is set to 0.12 V (VLH 0.94 V at tt), VLL to 0.21 V, and
both lin rails get 0.62 mA followers with 70 pF.

Later
=====

The lin cell and XRV are gone. The lin units now sit in the MSB cell, VLH is
regulated from a replica lin unit, and VLL hangs one PMOS threshold under it
(linearization note).
