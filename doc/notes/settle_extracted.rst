===============================
Settling on the extracted array
===============================

1. Design
=========

The whole DAC is simulated with the drawn array's extraction (capacitance
only, parallel units merged) in place of the array schematic. The first
drawing settled a full-scale step in 3.15 ns at tt, against 2.5 ns allowed
and 1.3 ns for the schematic with its estimated wire loads (section 3, runs
1 and 2). The cause was
the load on the switch gate lines, above all on the lin lines LP and LN.

In the first drawing every gate line ran down Metal4 to the bottom edge, up
to four tile rows long, and the 16 lines of a column sat at 0.8 um pitch in
the tile margins. Each cell's SWP and SWN lines and its LP and LN lines were
neighbours, and each pair switches in opposite directions, so its coupling
counts twice. The LN and LP lines carried 52.5 and 60.6 fF on average and
up to 89 fF, where the schematic assumed 10 fF. The lin drivers pull LP and LN between
VLL and VLH through 1 um and 0.5 um devices, and the 10 to 90 % rise of LN
grew from 0.15 ns to 0.84 ns. While the lin switches crossed that slowly,
the lin common-source nodes fell and pulled VBL down through the lin
sources' gate overlap by 6.2 mV, against 1.8 mV on the schematic. VBL sets
the lin currents and the currents of the MSB cells' extra units, which
stay off their settled values until VBL has recovered. The output overshot
by 13.8 LSB 0.76 ns after the latch clock edge and was still 5.0 LSB low
2 ns after it.

The array script now sends the lines of the lower half of the tile rows out
through the bottom edge and those of the upper half through the top edge.
A margin then carries the lines of two tile rows at most, and the lines are
at most about half as long. The lines that share a margin sit at least two
of the 1.2 um positions apart, and neighbours move the same way on a
full-scale step. The rise of LN is now 0.28 ns and VBL dips by 2.4 mV. The
drivers of the upper rows must be placed along the top edge of the array.

2. Gate line load
=================

The table below gives the total extracted capacitance of each gate line,
from ``build/extracted/array_merged.spice`` of ``make pex``, before and after
the change.

+-------+------------------------+------------------------+
| Line  | first drawing          | split exits            |
|       | mean / largest (fF)    | mean / largest (fF)    |
+=======+========================+========================+
| SWP   | 52.2 / 81.2            | 16.0 / 19.4            |
+-------+------------------------+------------------------+
| SWN   | 61.8 / 89.9            | 17.0 / 22.0            |
+-------+------------------------+------------------------+
| LP    | 60.6 / 88.6            | 16.2 / 20.4            |
+-------+------------------------+------------------------+
| LN    | 52.5 / 74.7            | 15.5 / 20.5            |
+-------+------------------------+------------------------+
| BP    | 47.0 / 49.6            | 25.2 / 30.6            |
+-------+------------------------+------------------------+
| BN    | 44.5 / 48.1            | 24.9 / 28.0            |
+-------+------------------------+------------------------+

3. Attempts
===========

Runs 1 to 5 in the table below are ngspice runs at tt of the decks that
``signoff sim signoff/maelin.toml settle`` wrote for the schematic and for
the first drawing's extraction, with more nodes saved and, where stated, the
extracted array netlist edited. Edits of the netlist are diagnoses, not designs.
The settling time is read as the settle bench reads it, the larger of the
rise and the fall.

+---+---------------------------------------------------+----------+-----------+
| # | Array netlist                                     | Corner   | settle_ns |
+===+===================================================+==========+===========+
| 1 | schematic with estimated wire loads               | tt       | 1.32      |
+---+---------------------------------------------------+----------+-----------+
| 2 | first drawing, extracted                          | tt       | 3.15      |
+---+---------------------------------------------------+----------+-----------+
| 3 | the same, coupling between gate lines removed     | tt       | 1.05      |
+---+---------------------------------------------------+----------+-----------+
| 4 | the same, that coupling moved to VSS (as shield   | tt       | 2.97      |
|   | lines at the same spacing would do)               |          |           |
+---+---------------------------------------------------+----------+-----------+
| 5 | the same, that coupling scaled by 0.5, 0.3, 0.15  | tt       | 2.32,     |
|   |                                                   |          | 1.96,     |
|   |                                                   |          | 1.61      |
+---+---------------------------------------------------+----------+-----------+
| 6 | split exits, extracted                            | tt       | 1.57      |
+---+---------------------------------------------------+----------+-----------+
| 7 | split exits, extracted                            | ss_cold  | 1.68      |
+---+---------------------------------------------------+----------+-----------+
| 8 | split exits, extracted                            | ff_hot   | 1.44      |
+---+---------------------------------------------------+----------+-----------+

Runs 3 to 5 show that the coupling between the gate lines alone made the
difference, and that shield lines would not have helped, since the lin
drivers are short of drive for the total load whatever it couples to. Runs
6 to 8 are ``signoff sim signoff/maelin.toml settle --corner CORNER`` on the
committed configuration, in which the array is taken from its extraction.
The rest of the gap to the schematic comes mostly from the output
capacitance, 954 fF extracted at tt against 576 fF for the schematic (476 fF)
with its 100 fF bus estimate.

4. Other benches
================

The benches below were run once each with ``signoff sim
signoff/maelin.toml BENCH --corner tt`` on the extracted array of the split
exits. The schematic figures are those of the same benches before the
array was taken from its extraction.

+-----------+-------------------+-----------+-------------+
| Bench     | Figure            | extracted | schematic   |
+===========+===================+===========+=============+
| fullscale | range_a_outp_ma   | 8.0265    | 8.0265      |
+-----------+-------------------+-----------+-------------+
| fullscale | range_b_err_pct   | 0.241     | 0.239       |
+-----------+-------------------+-----------+-------------+
| func      | ramp_err_lsb      | 0.049     | not run     |
+-----------+-------------------+-----------+-------------+

5. Probes
=========

The extraction is flat, so an inner net of the array is named as
``xu0_cs`` rather than ``xu0.cs``. The settle bench saved
``xdut.xarray.xu0.cs``, which ngspice refuses with the extracted array
(no such vector), and a run with the old probe gave no figure. The trial
of the first drawing had already probed ``xu0_cs``, and its settling time
reads only the outputs and the latch clock, so its figures stand. The
bench now probes ``xdut.xarray.xu0_cs`` and ``xdut.xarray.xu30_cs``, which
exist in the extracted array only, so the settle bench can't be run with
``--schematic``.
