=====================================
Note: real-number model of the array
=====================================

1. Design
=========

The model (``model/maelin_model.sv``, Icarus 13 with ``-g2012``) takes the
thermometer and binary bits at the latch clock edge and solves the two output
nodes in 64 fixed sub-steps of each conversion period. Each node obeys

.. code-block:: text

   C(V) dV/dt = (VDDA - V) / 50 ohm - I(V, V_other)
   C(V)       = 1 pF + C_wire + sum of the cells' output capacitance at V

where I is the current sunk by every cell at that output, read from the cell
tables against its own voltage and the other output's. Each sub-step is one
linearized backward-Euler step, with G = dI/dV from the tables:

.. code-block:: text

   (C / h + 1 / 50 ohm + G) dV = (VDDA - V) / 50 ohm - I

The step is stable at any length. It lags a full-scale edge by the load pole
plus one sub-step (50 ps plus 39 ps with ideal cells), which acts as a linear
filter and adds no harmonic. Before the first edge the model solves code 0 in
DC by the same step with C / h left out.

Identical cells are grouped to keep Icarus fast. When the tables are read,
the 31 MSB cells, each with its two lin units, are summed for each count m
of MSB cells steered to an output, and the five binary cells for each binary
code b. OUTP then reads the
group of m and b, and OUTN that of 31 - m and 31 - b.

The table of a range holds 12 cell tables in a fixed order: the MSB cell on
and off, and each binary cell on and off with its own number of units. The
MSB cell's tables hold its lin units, so its off side carries the lin current
and conductance of the unit whose lin switch is on. Each cell table gives the current and conductance on a grid of own
voltage (5 mV steps from 0.55 V to 20 mV over the supply) and other-output
voltage (20 mV steps over the lowest 0.48 V under the supply), and the
capacitance against own voltage. ``python3 -m meas.model_tables ideal FILE``
writes a table of ideal cells (8 mA range A, exact units, no conductance, no
cell capacitance), and ``python3 -m meas.model_tables check FILE`` reads a
table as strictly as the model does.

The model's ports are given in the table below.

+--------+-----------+---------------------------------------------------------+
| Port   | Direction | Function                                                |
+========+===========+=========================================================+
| CLK    | input     | conversion clock, the outputs step at its falling edge  |
+--------+-----------+---------------------------------------------------------+
| T      | input     | thermometer bits [30:0] from ``maelin_logic``           |
+--------+-----------+---------------------------------------------------------+
| B      | input     | binary bits [4:0] from ``maelin_logic``                 |
+--------+-----------+---------------------------------------------------------+
| OUTP   | output    | real, volts                                             |
+--------+-----------+---------------------------------------------------------+
| OUTN   | output    | real, volts                                             |
+--------+-----------+---------------------------------------------------------+

The parameter ``TABLES`` names the table file, and a ``+tables=PATH``
plusarg overrides it. A missing or garbled table, a node outside the tables
or a DC solution that does not settle stops the simulation with ``$fatal``.
An unknown bit at the latch edge gives ``$error`` and the previous code is
kept. The sub-steps of a period are forked and the next edge ends them, so a
clock that speeds up can't slip an edge past the model.

2. Characterization
===================

``meas/cellchar.py`` builds and runs the cell decks for both the ``cells``
bench and the ``model`` bench. The cells hang on one copy of the bias block
at the corner (one for each LIN_EN state), with their switch gates at the
levels that the drivers hold in DC (VSWH and VSWL for the MSB and binary
switches, VLL and VLH on LP and LN of an MSB cell steered to OUTP). The I(V) tables come from one nested
DC sweep of the swept and the other output. The output capacitance comes
from one AC point at 100 MHz, with one copy of each cell and side at each
drain voltage (12 to 17 voltages about 50 mV apart, by corner) and the
other output held 0.2 V under the supply. Its imaginary part gives the
capacitance alone, while a transient would mix it with the conductance. The
model interpolates it onto the current grid. The output buses' wiring
capacitance is read from the array's extracted netlist, the mean of OUTP
and OUTN with every coupling lumped to ground (about 600 fF at tt).

The model bench characterizes range A and range B, with linearization on,
and the binary cells with 1, 2, 4, 8 and 16 units each, so a slip inside a
wider binary cell reaches the model. The ``cells`` bench still characterizes
range A with linearization on and off and one binary unit, and prints the
same figures as before.

3. Bench
========

``benches/model.py`` runs as the ``model`` command bench at each corner
(``make model CORNER=tt``). It characterizes the cells, compiles
``benches/model_tb.sv`` with the model and ``rtl/maelin_logic.sv``, and
drives codes into the logic at 400 MS/s. The testbench writes the exact
average of OUTP and OUTN over each conversion period, which reaches the
model's outputs two periods after the code.

For SFDR it plays a coherent tone at -0.5 dBFS with 241 cycles (near fs/17)
or 1365 cycles (near fs/3) in 4,096 conversions, after 16 conversions of
warm-up, in each range. The differential output (V(OUTN) - V(OUTP)) must
follow the codes with a correlation of at least 0.99, which rejects swapped
outputs and a record that is out of step. SFDR is taken with a rectangular
window from DC to fs/2. A record whose tone is not in its bin, or lies more
than 0.01 bin off it (estimated from the leakage around the tone), is
refused. The figure is the worse of ranges A and B.

For INL it holds each code for four periods in range A and takes the last
one, which must agree with the one before within 0.001 LSB. The transistor
side is a whole-DAC DC sweep with the ``inl`` and ``mc`` benches' setup and
solver settings, run by the same bench in four pieces of 256 codes side by
side, each from its own operating point. With one sweep the bench took up
to 31 minutes in the clean-clone CI run of commit 620217f and up to 32 under
the planted model fault, which CI reruns at every corner, so the run came
within a few minutes of its time limit.
With the pieces, one run of the bench at each corner gave the same figures
as that CI run to the digits printed, in 5.2, 11.7 and 9.0 minutes at tt,
ss_cold and ff_hot against 8.9, 28.6 and 31.0. Singular-matrix warnings of that
sweep are accepted, because Newton recovers from them by gmin stepping on
some code steps. A code that fails stops the sweep short, which the count of
1,024 codes catches.

4. Results
==========

The figures below are from the model (SFDR and model INL) and from the
schematic at transistor level (transistor INL), one run of ``signoff sim
signoff/maelin.toml model`` at each corner with the bench of commit
fa279a8.

+----------------------------------------------+---------+---------+---------+
| Figure                                       | tt      | ss_cold | ff_hot  |
+==============================================+=========+=========+=========+
| SFDR near fs/17, range A (dBc), model        | 80.22   | 80.22   | 73.89   |
+----------------------------------------------+---------+---------+---------+
| SFDR near fs/17, range B (dBc), model        | 80.22   | 80.22   | 80.22   |
+----------------------------------------------+---------+---------+---------+
| sfdr_fs17_dbc, worse range, at least 66      | 80.22   | 80.22   | 73.89   |
+----------------------------------------------+---------+---------+---------+
| SFDR near fs/3, range A (dBc), model         | 79.35   | 77.56   | 72.74   |
+----------------------------------------------+---------+---------+---------+
| SFDR near fs/3, range B (dBc), model         | 79.67   | 79.68   | 79.67   |
+----------------------------------------------+---------+---------+---------+
| sfdr_fs3_dbc, worse range, at least 60       | 79.35   | 77.56   | 72.74   |
+----------------------------------------------+---------+---------+---------+
| peak single-ended INL, model (LSB)           | 0.0143  | 0.0260  | 0.1370  |
+----------------------------------------------+---------+---------+---------+
| peak single-ended INL, transistors (LSB)     | 0.0139  | 0.0243  | 0.1353  |
+----------------------------------------------+---------+---------+---------+
| inl_agree_lsb, at most 0.1                   | 0.0004  | 0.0018  | 0.0017  |
+----------------------------------------------+---------+---------+---------+
| characterization, both ranges (s)            | 35      | 30      | 37      |
+----------------------------------------------+---------+---------+---------+
| model in Icarus, five records (s)            | 152     | 146     | 135     |
+----------------------------------------------+---------+---------+---------+
| whole bench (min)                            | 10.2    | 20.5    | 29.1    |
+----------------------------------------------+---------+---------+---------+

The clean-clone CI run of commit 620217f, whose array is the extracted one
and whose model takes the output buses' wiring capacitance from it, gave
sfdr_fs17_dbc of 80.22, 80.22 and 73.98 dBc, sfdr_fs3_dbc of 78.95, 77.25
and 72.31 dBc and inl_agree_lsb of 0.0005, 0.0021 and 0.0018 LSB at tt,
ss_cold and ff_hot.

Every row is met at every corner. The whole-DAC DC sweep takes most of each
run (7.0, 17.5 and 26.2 minutes), so the bench is 1.7 to 4.9 times its
6-minute budget. The record near fs/17 run by hand on the ideal-cell table
(``python3 -m meas.model_tables ideal``) gave 80.23 dBc, the floor that the
10-bit quantization of the tone sets.

In range B, and in range A at tt and ss_cold, the SFDR near fs/17 is at
that floor. The model leaves out the switches' charge injection and clock
feedthrough, the timing skew between drivers, the common-source node and
the bias rails' response, which set the dynamic SFDR of the transistor
circuit. Its SFDR is therefore an upper bound
on the circuit's, and its agreement with the transistors is shown in DC only.

The spectra at tt are in ``doc/plots/model_spectrum_fs17_tt.png`` and
``doc/plots/model_spectrum_fs3_tt.png``, and the cells' conductance against
the output voltage at the three corners in
``doc/plots/model_cell_conductance.png``. ``model/plot_model.py`` makes them
from the run folders.

5. Planted fault
================

``tests/faults/msb_extra_width.patch`` entered the source of each MSB cell's
extra unit ten times too wide (116u for 11.6u). The extra unit then carried
about 26 uA against the lin cell's 9 uA at tt, every MSB step grew by about
2 LSB in range A, and one run of the model bench at tt on a patched copy gave
66.63 / 59.78 dBc near fs/17 (range A / B), so ``sfdr_fs17`` was missed. The
extra unit went with the lin cell when the lin units moved into the MSB cell
(linearization note), and the patch went with it. The slips tried on the new
cell, a diversion switch tied to the wrong gate line and the diversion
switches draining into the sources' node, left ``sfdr_fs17`` at 78.4 to 80.2
dBc at the three corners, since they move each MSB step by at most a few
percent of a unit. The second is kept as a fault of the ``cells`` bench's row
``inl_lin_gain_hot_slow``.

For the extra unit's fault, four other slips were tried first, each on a copy at tt with the ``cells``
bench and, where it gave a figure, a model record near fs/17 in both ranges.
They are listed in the table below and are not used.

+------------------------------------------------+-------------------------------+
| Slip                                           | Result at tt                  |
+================================================+===============================+
| MSB cascode gate on VBN instead of VBC         | MSB current near zero, the    |
|                                                | node solve refuses the        |
|                                                | missing codes, no figure      |
+------------------------------------------------+-------------------------------+
| lin cell switch gates swapped in ``cell_lin``  | 66.2 / 65.9 dBc, too close to |
|                                                | the limit                     |
+------------------------------------------------+-------------------------------+
| cascode bias resistor XRC 62 um for 26 um      | 72.8 / 80.2 dBc, single-ended |
|                                                | INL 0.65 LSB                  |
+------------------------------------------------+-------------------------------+
| MSB switch XMN with m=3 for m=32               | 80.2 / 80.2 dBc               |
+------------------------------------------------+-------------------------------+

A slip in the cells' conductance moves the single-ended bow, which mostly
cancels in the differential output. A slip in the MSB step against the
binary units does not cancel, so the fault is of that kind.

6. Problems met
===============

Icarus 13 crashed (segmentation fault in ``vvp``) when an element of a real
array was passed as the output of a task while the table was read. The
values now go through a local variable.

The first run of the bench at tt stopped on the transistor sweep, because the
error filter of the cell decks also refused the six singular-matrix
warnings that the whole-DAC sweep gave. The sweep had finished all 1,024
codes. The sweep now has its own filter (section 3).
