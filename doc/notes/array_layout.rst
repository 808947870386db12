============
Array layout
============

1. Design
=========

The array is drawn by ``layout/array.py``, a klayout.db script that places
the kit's ``nmos`` and ``ptap1`` PCells one at a time and draws the wiring
itself. It reads every device's width, length, ``m`` and ``ng`` from
``cells/cell_msb.spice``, ``cells/cell_lin.spice``, ``cells/cell_bin.spice``
and ``cells/array.spice`` at run time, so the drawing follows the cell
netlists. A device of ``m`` copies is drawn as that many fingers. The number
of thermometer cells, the tile rows and the source fingers in a row are
fixed in the script, and the placement order is computed. ``make layout`` writes
``build/layout/array.gds`` and ``make pex`` extracts it with capacitance only.
The picture ``layout/array.png`` is rendered from that GDS by ``make
layout/array.png``.

The 31 MSB tiles and one binary tile fill a grid of 8 columns by 4 rows. A
ring of dummy tiles surrounds it, each holding the 32 source fingers of an
MSB tile with gate, source and drain on VSS. The dummy rows above and below
are cut to the height of their sources.

Every tile has a margin on its left. Its Metal2 trunks carry the shared
biases, VSS and the tile's own internal nodes. Its Metal4 tracks carry the
switch gate lines. The lines of the lower two tile rows run straight down
to the bottom edge and those of the upper two straight up to the top edge,
so the drivers sit along both edges. A margin then carries the lines of two
tile rows at most. The lines take positions 1.2 um apart, and lines that
share a margin are at least two positions apart, ordered SWP, LN, SWN, LP,
so that neighbours move the same way on a full-scale step. Each tile row has
a channel on top with Metal3 lines for VSS, VBN, VBL, VBC and VLH, and two
Metal5 lines for OUTP and OUTN, each 2 um wide. The switch drains rise
straight to the Metal5 lines and never enter the margin, to keep the output
nodes short. The biases and VSS join on Metal4 at the left edge. OUTP and OUTN join on two equal 4 um
Metal4 buses at the right edge.

2. Tile plan
============

The rows of an MSB tile are listed below from the bottom up. The binary tile
has the same plan with its five cells side by side in each row.

+--------------------+-----------------------------------------------------+
| Row                | Contents                                            |
+====================+=====================================================+
| substrate tie      | ``ptap1`` across the tile, on VSS                   |
+--------------------+-----------------------------------------------------+
| sources            | XMS of cell_msb, 16 fingers a row, in two rows      |
+--------------------+-----------------------------------------------------+
| lin sources        | XMX of cell_msb and XMS of cell_lin, side by side   |
+--------------------+-----------------------------------------------------+
| substrate tie      | ``ptap1``, on VSS                                   |
+--------------------+-----------------------------------------------------+
| cascodes           | XMY and XMC of cell_msb                             |
+--------------------+-----------------------------------------------------+
| switches           | XMP and XMN of cell_msb, XMP and XMN of cell_lin    |
+--------------------+-----------------------------------------------------+
| substrate tie      | ``ptap1``, on VSS                                   |
+--------------------+-----------------------------------------------------+
| channel            | VSS, VBN, VBL, VBC, VLH on Metal3; OUTP, OUTN on    |
|                    | Metal5                                              |
+--------------------+-----------------------------------------------------+

Each device's source and drain strips drop to rails below and above its row,
one rail level for each device in the row, and the rails run left to the
trunks. The gate fingers are joined by a poly bar with one contact at its
left end.

3. Placement order
==================

The cells are taken in point-symmetric pairs about the array's centre, so a
linear gradient cancels after every pair. Each next pair is the one that
brings the running error of a quadratic bowl nearest zero. The binary tile
takes one place of the pair that leaves the least residue and the last
cell, T30, takes the other. The map below gives the thermometer index of
each tile, with the top tile row first (B is the binary tile).

+-----+----+----+----+----+----+----+----+----+
| Row | 0  | 1  | 2  | 3  | 4  | 5  | 6  | 7  |
+=====+====+====+====+====+====+====+====+====+
| 3   | 29 |  9 | 10 | 17 | 14 | 6  | 5  | 22 |
+-----+----+----+----+----+----+----+----+----+
| 2   | 18 |  2 | 26 | 25 | 30 | 21 | 1  | 13 |
+-----+----+----+----+----+----+----+----+----+
| 1   | 12 |  0 | 20 | B  | 24 | 27 | 3  | 19 |
+-----+----+----+----+----+----+----+----+----+
| 0   | 23 |  4 |  7 | 15 | 16 | 11 | 8  | 28 |
+-----+----+----+----+----+----+----+----+----+

The script prints the largest running error of the sum of switched-on
currents, in cell currents, for a unit linear gradient from the centre to the
array's far edge and for a unit bowl. This order gives 1.09 and 0.93, against
4.35 and 1.35 for row-by-row order.

4. Figures
==========

The figures below come from ``make layout`` (geometry) and from
``signoff run signoff/array.toml`` on the extracted layout (capacitance), and
from ``signoff sim signoff/array.toml array_cap --corner tt --schematic``
for the schematic. The ``array_cap`` testbench biases the array from the
``bias`` block, holds a mid-scale code at the drivers' DC levels (VDDA and
VSWL, VLH and VLL), sets both outputs 0.2 V under the supply and reads the
capacitance from the imaginary part of each output's AC current at 1 GHz.

+-----------------------------------+-----------+-----------+-----------+
| Figure                            | tt        | ss_cold   | ff_hot    |
+===================================+===========+===========+===========+
| array, 1076.5 x 461.0 um          | 0.496 mm2 |           |           |
+-----------------------------------+-----------+-----------+-----------+
| inner tile, 105.4 x 92.2 um       | 9,715 um2 |           |           |
+-----------------------------------+-----------+-----------+-----------+
| output capacitance at 1 GHz,      | 954 fF    | 956 fF    | 965 fF    |
| extracted, larger of OUTP, OUTN   |           |           |           |
+-----------------------------------+-----------+-----------+-----------+
| the same on the schematic         | 476 fF    |           |           |
+-----------------------------------+-----------+-----------+-----------+

The drawn output buses add about as much capacitance as the devices. The
``array_cout`` row of ``signoff/array.toml`` is set from the settling budget
at 1.2 pF. A first version of the testbench held the bias lines at fixed
levels far above the bias block's (VBN at 0.55 V against 0.31 V), which put
the cells in another operating point and read 1.0 to 2.1 pF.

Magic extracts every drawn unit as a device of its own, 5,143 in all, which
made a 36 ns transient several times slower than the schematic.
``scripts/merge_parallel.py`` merges devices with equal terminals and
parameters into one with ``m`` set to their count, 438 devices in all, and
``array_cap`` simulates that netlist. netgen matches it to the schematic
uniquely.

The benches of the whole DAC simulate this merged netlist too. With gate
lines that all ran down to the bottom edge at 0.8 um pitch, the lin gate
lines carried up to 89 fF and the whole DAC settled in 3.15 ns at tt. The
cause and the figures of the present drawing are given in the note
Settling on the extracted array, sections 1 and 3.

5. Checks
=========

``signoff run signoff/array.toml`` runs the kit's KLayout DRC deck, LVS by
Magic and netgen, extraction and the ``array_cap`` testbench at the three
corners. The LVS schematic is ``build/layout/array.spice``, which ``make
layout`` writes from the four cell netlists without their estimated wire
loads, because an ideal capacitor can't be matched by a layout. The tiles
are drawn only as part of the array and are checked with it.
