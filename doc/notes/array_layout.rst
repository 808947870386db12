============
Array layout
============

1. Design
=========

The array is drawn by ``layout/array.py``, a klayout.db script that places
the kit's ``nmos`` and ``ptap1`` PCells one at a time and draws the wiring
itself. It reads every device's width, length, ``m`` and ``ng`` from
``cells/cell_msb.spice``, ``cells/cell_bin.spice`` and ``cells/array.spice``
at run time, so the drawing follows the cell netlists. A device of ``m``
copies is drawn as that many fingers. The number of thermometer cells, the
tile rows and the source fingers in a row are fixed in the script, and the
placement order is computed. ``make layout`` writes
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
a channel at its bottom with Metal3 lines for VSS, VBN, VBL and VBC, which
join on Metal4 at the left edge.

The second and fourth tile rows are mirrored, so each pair of rows faces an
output zone between their top substrate ties. The zone holds one Metal5 line
for OUTP and one for OUTN, shared by the 16 tiles of the pair, which halves
the length of output line against a pair of lines on every row. A tile that
is shorter than the tallest keeps its top tie at the zone and leaves its
slack above its channel, where only trunks run. The switch drains of each
output in a tile share one Metal1 rail and rise to the zone in one Metal2
drop with a via stack onto the line, and never enter the margin. The lines
grow wider towards the right, where more columns feed them, and join on two
Metal4 buses in the right dummy column, which carry the OUTP and OUTN labels.
The output wiring is listed below.

+-------------------------+------------------------------------------------+
| Item                    | Drawing                                        |
+=========================+================================================+
| drain rail              | Metal1, 0.3 um, 0.5 um over its own device's   |
|                         | strips, one for each output in a tile          |
+-------------------------+------------------------------------------------+
| drop                    | Metal2, 0.3 um, one via of each level          |
+-------------------------+------------------------------------------------+
| zone line               | Metal5, 0.4 um in the first column to 2.16 um  |
|                         | in the last, one a zone for each output        |
+-------------------------+------------------------------------------------+
| bus                     | Metal4, 2.16 um, between the two zones, with   |
|                         | 16 Via4 at each end                            |
+-------------------------+------------------------------------------------+
| spacing                 | 8.5 um between OUTP and OUTN lines and buses   |
+-------------------------+------------------------------------------------+

Every width holds the current of the tiles it carries, at 0.27 mA a tile,
within the kit's limits of 1 mA/um on Metal1 and 2 mA/um on Metal2 to
Metal5 (0.36 mA and 0.6 mA below 0.36 um and 0.3 um) and 0.4 mA a via. The
two lines of a zone sit farther apart than the 8 um sidewall halo of
Magic's extraction, so OUTP and OUTN do not couple along them.

2. Tile plan
============

An MSB tile holds all ten devices of one cell_msb, the MSB stack and its two
lin units. Its rows are listed below from the bottom up, as drawn in an
unmirrored row. The binary tile has the same plan with its five cells side
by side in each row.

+--------------------+-----------------------------------------------------+
| Row                | Contents                                            |
+====================+=====================================================+
| channel            | VSS, VBN, VBL and VBC on Metal3                     |
+--------------------+-----------------------------------------------------+
| substrate tie      | ``ptap1`` across the tile, on VSS                   |
+--------------------+-----------------------------------------------------+
| sources            | XMS, 16 fingers a row, in two rows, and the lin     |
|                    | sources XSP and XSN at the right end of the upper   |
+--------------------+-----------------------------------------------------+
| substrate tie      | ``ptap1``, on VSS                                   |
+--------------------+-----------------------------------------------------+
| cascodes           | XMC and the diversion switches XDP and XDN          |
+--------------------+-----------------------------------------------------+
| switches           | XLP and XMP on OUTP, then XLN and XMN on OUTN       |
+--------------------+-----------------------------------------------------+
| substrate tie      | ``ptap1``, on VSS, facing the output zone           |
+--------------------+-----------------------------------------------------+

Each device's source and drain strips drop to rails below and above its row,
one rail level for each device in the row, and the rails run left to the
trunks. The tile's own nodes ns, cs, p and q each have a trunk, and every
device's source and drain take the trunk of the net that cell_msb gives
them. The output drains are the exception described in section 1. Their
rail sits just over its own device, and the lin switch, whose fingers are
taller, is placed first in its output's group, so its rail runs on to the
MSB switch's first drain. The gate fingers are joined by a poly bar with
one contact at its left end.

The PCell of a substrate tie carries a ``sub!`` label at its centre, which
Magic moves onto any metal drawn over that point. A drop crossing there
would join its output to VSS, so a tie that has a drop over its centre is
drawn 2 um narrower until none has.

Each lin gate line reaches two devices in its tile. LP gates XLP and XDN, and
LN gates XLN and XDP. The Metal4 line has a via onto each device's Metal3
gate line and runs from the array's edge to the farther of the two.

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

The figures below come from ``make layout`` (geometry), from one run of
``signoff run signoff/array.toml`` on the extracted layout, which ended in
SIGNOFF PASS (capacitance), and from ``signoff sim signoff/array.toml
array_cap --schematic`` at each corner for the schematic. The ``array_cap`` testbench biases the array from the
``bias`` block, holds a mid-scale code at the drivers' DC levels (VSWH and
VSWL, VLH and VLL), sets both outputs 0.2 V under the supply and reads the
capacitance from the imaginary part of each output's AC current at 1 GHz.

+-----------------------------------+-----------+-----------+-----------+
| Figure                            | tt        | ss_cold   | ff_hot    |
+===================================+===========+===========+===========+
| array, 1101.9 x 421.0 um          | 0.464 mm2 |           |           |
+-----------------------------------+-----------+-----------+-----------+
| inner tile, 109.3 x 77.6 um       | 8,485 um2 |           |           |
+-----------------------------------+-----------+-----------+-----------+
| output capacitance at 1 GHz,      | 1,080 fF  | 1,082 fF  | 1,075 fF  |
| extracted, larger of OUTP, OUTN   |           |           |           |
+-----------------------------------+-----------+-----------+-----------+
| the same on the schematic         | 773 fF    | 777 fF    | 764 fF    |
+-----------------------------------+-----------+-----------+-----------+

The output zones are 13.8 um tall and the dummy rows 38.5 um.

The capacitors that Magic extracts on OUTP sum to 391 fF, against 776 fF
when each tile row had its own pair of 2 um lines in a channel on top of the
tiles. They are listed below by the other net.

+-----------------------------------+-----------+-----------+
| Other net                         | Before    | Now       |
+===================================+===========+===========+
| VSS                               | 468 fF    | 238 fF    |
+-----------------------------------+-----------+-----------+
| cs of the MSB tiles               | 102 fF    | 105 fF    |
+-----------------------------------+-----------+-----------+
| OUTN                              | 109 fF    | 4 fF      |
+-----------------------------------+-----------+-----------+
| switch and lin gates              | 51 fF     | 36 fF     |
+-----------------------------------+-----------+-----------+
| VBC, VBL and VBN                  | 39 fF     | 1 fF      |
+-----------------------------------+-----------+-----------+

Most of the VSS share came from the Metal5 lines, about 4,000 um of them
for each output against 1,600 um now, and from drops up to 35 um long that
crossed the channel.
The coupling to cs is held in the switches' own contact strips, which face
the source strips at 0.35 um, and can't be drawn away. A first version of
the testbench held the bias lines at fixed levels far above the bias
block's (VBN at 0.55 V against 0.31 V), which put the cells in another
operating point and read 1.0 to 2.1 pF.

Magic extracts every drawn unit as a device of its own, 7,220 in all, which
made a 36 ns transient several times slower than the schematic.
``scripts/merge_parallel.py`` merges devices with equal terminals and
parameters into one with ``m`` set to their count, 471 devices in all, and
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
layout`` writes from the three cell netlists without their estimated wire
loads, because an ideal capacitor can't be matched by a layout. The tiles
are drawn only as part of the array and are checked with it.
