=============================================
Note: lin output stage left its gate floating
=============================================

Cause
=====

The crossed lin stage of ``drv_msb`` first took its PMOS pull-up and its NMOS
pull-down from opposite latch nodes, as the main stage does with its two
PMOS devices. With an NMOS pull-down that turns both devices off in one
state, so LP or LN floated. The lin rails read 0.70 and 0.39 V in the
``settle`` bench instead of 0.94 and 0.21 V, the lin source nodes crept for
15 ns after each step (``settle`` 10 ns) and ``func`` read a 2 LSB bow.

Fix
===

Each lin output is an inverter with both gates on one node: LP on q and LN on
r, the buffered inverse of q. ``settle`` then read 0.75 ns and ``func`` 0.64
LSB at tt.
