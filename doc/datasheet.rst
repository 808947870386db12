=====================================================
maelin 10-bit 400 MS/s current-steering transmit DAC
=====================================================

1. Description
==============

maelin is a 10-bit current-steering DAC for the line driver of a wireline
transmitter in IHP SG13G2, built from the 1.2 V sg13_lv devices. Five MSBs
drive 31 unary cells and five LSBs drive five binary cells of the same unit.
A linearization DAC of 31 small cells, each switched opposite to its MSB cell,
offsets the code dependence of the output conductance. Each output is loaded
by 50 ohm to the supply and 1 pF, so range A (8 mA) swings it 0.4 V below the
supply. There is no trim.

2. Pins
=======

The macro has the following pins. Digital inputs are 1.2 V CMOS.

+------------+-----------+-------------------------------------------------------------+
| Pin        | Direction | Function                                                    |
+============+===========+=============================================================+
| D[9:0]     | input     | code, offset binary, registered on the rising edge of CLK   |
+------------+-----------+-------------------------------------------------------------+
| CLK        | input     | 400 MHz conversion clock; the driver latches open on its    |
|            |           | falling edge                                                |
+------------+-----------+-------------------------------------------------------------+
| RST_N      | input     | logic reset, active low, clears the code to 0               |
+------------+-----------+-------------------------------------------------------------+
| RANGE_A    | input     | 1 selects 8 mA full scale, 0 selects 4 mA                   |
+------------+-----------+-------------------------------------------------------------+
| LIN_EN     | input     | 1 enables the linearization DAC                             |
+------------+-----------+-------------------------------------------------------------+
| IREF       | input     | 100 uA reference current, sunk by the bias                  |
+------------+-----------+-------------------------------------------------------------+
| OUTP, OUTN | output    | current outputs; the current into OUTP rises with the code  |
+------------+-----------+-------------------------------------------------------------+
| VDDA       | supply    | 1.08 to 1.32 V for bias, drivers and array                  |
+------------+-----------+-------------------------------------------------------------+
| VDDD       | supply    | 1.08 to 1.32 V for the logic                                |
+------------+-----------+-------------------------------------------------------------+
| VSS        | ground    | common ground                                               |
+------------+-----------+-------------------------------------------------------------+

3. Circuit
==========

3.1 Current cells
-----------------

Every source is a 10u/4u unit of 40 um2, for a unit current spread near 0.9 %.
An MSB cell holds 32 units, a 32-unit cascode (1.25u/0.3u each) and a switch
pair of 32 units of 0.4u/0.13u, plus an extra unit that copies the lin cell's
source and switch. Binary cells use the same units in counts of 1 to 16, so all
sources see the same drain voltage. The switches are driven to VDDA, so the
common-source node sits one switch gate-source voltage under the supply and
follows the output swing.

3.2 Linearization
-----------------

Each lin cell carries about 1.1 LSB from an 11.6u/4u source low in triode,
through a 0.2u/0.13u switch pair crossed against its MSB cell. Its conductance
is 1.3 to 1.4 times the MSB cell's over the swing at ss_cold. The MSB cell's
extra unit is a copy of the lin source under a 0.33u copy of the lin switch,
which sets the copy's drain where the lin source's sits, so the two currents
agree within 0.3 % at tt and ss_cold and 1 % at ff_hot and the net MSB step
stays 32 LSB. The LIN_EN pin grounds VBL, which removes the lin cells and the
extra units together.

3.3 Bias
--------

IREF feeds a cascode master of 12 source and 12 cascode units at the array's
current density. Its gate is shifted one threshold below IREF, so the master's
source drain sits where the array's do. Range B switches in a copy of the
master with its own cascode, which halves every array and lin current and
keeps the cascode density equal to the array's. A four-unit replica of the
cascode over a kit resistor sets VBC, which carries 33 pF of MOS capacitance.
VSWL is a PMOS diode under VDDA carrying 0.6 mA. VLH comes from a replica of
the lin switch over a kit resistor, and VLL from an NMOS follower at 0.21 V.
VSWL has 70 pF of MOS decoupling and the lin rails 330 pF. The bias has no
feedback amplifier and no self-biased loop.

3.4 Drivers and logic
---------------------

Each driver is a transmission-gate latch, transparent while CLK is low, with
PMOS output stages from VDDA down to VSWL and, for the MSB drivers, a crossed
lin stage from VLH down to VLL. The logic registers the code, decodes the MSBs
to a 31-bit thermometer and retimes it with the binary bits, with a latency of
two cycles.

3.5 Layout
----------

The array is drawn by a klayout.db script as an 8 by 4 grid of tiles inside a
ring of dummies. Each MSB tile holds one MSB cell and its lin cell, the binary
cells share one tile, and the thermometer order cancels linear and quadratic
gradients to first order. The array measures 1068.5 by 458.0 um and passes
DRC and LVS. Its extracted netlist is not yet simulated in the benches of the
whole DAC (section 4).

.. image:: ../layout/array.png

4. Performance
==============

The table below gives the figures of ``signoff sim`` and ``signoff run`` of
``signoff/maelin.toml`` on this design, from the schematic at transistor
level, range A, linearization on and no mismatch unless a line says
otherwise. No figure is from the model yet, and the whole-DAC benches
simulate the array's schematic (section 3.5).

+---------------------------------------------+------------+---------+---------+---------+
| Parameter                                   | Limit      | tt      | ss_cold | ff_hot  |
+=============================================+============+=========+=========+=========+
| ramp error, whole DAC with decoder (LSB)    | 1.0 max    | 0.059   | 0.135   | 0.157   |
+---------------------------------------------+------------+---------+---------+---------+
| 128-code ramp error (LSB)                   | 1.0 max    | 0.031   |         |         |
+---------------------------------------------+------------+---------+---------+---------+
| single-ended INL, linearization on (LSB)    | 0.5 max    | 0.014   | 0.024   | 0.135   |
+---------------------------------------------+------------+---------+---------+---------+
| single-ended INL, linearization off (LSB)   |            | 0.163   | 0.280   | 0.219   |
+---------------------------------------------+------------+---------+---------+---------+
| linearization gain, off over on             | 4 min at   | 11.7    | 11.5    | 1.62    |
|                                             | ss_cold    |         |         |         |
+---------------------------------------------+------------+---------+---------+---------+
| differential INL (LSB)                      |            | 0.004   | 0.003   | 0.075   |
+---------------------------------------------+------------+---------+---------+---------+
| differential INL, worst of 20 seeds (LSB)   | 1.0 max    | 0.485   |         |         |
+---------------------------------------------+------------+---------+---------+---------+
| full-scale settling to 1 LSB (ns)           | 2.5 max    | 1.31    | 1.35    | 1.10    |
+---------------------------------------------+------------+---------+---------+---------+
| full scale, range A (mA)                    |            | 8.03    | 7.97    | 8.05    |
+---------------------------------------------+------------+---------+---------+---------+
| range B against half of range A (%)         | 3 max      | 0.24    | 0.16    | 0.53    |
+---------------------------------------------+------------+---------+---------+---------+
| supply power at 400 MS/s, sine (mW)         | 25 max     | 13.88   |         |         |
+---------------------------------------------+------------+---------+---------+---------+
| of which the logic (mW)                     |            | 0.54    |         |         |
+---------------------------------------------+------------+---------+---------+---------+
| array output capacitance at 1 GHz,          |            | 951     | 953     | 962     |
| extracted (fF)                              |            |         |         |         |
+---------------------------------------------+------------+---------+---------+---------+

The table below gives the cell characterization of the ``cells`` bench at the
bias block's own levels, with the node solve's prediction of the whole DAC.

+---------------------------------------------+-------------+-------------+-------------+
| Figure                                      | tt          | ss_cold     | ff_hot      |
+=============================================+=============+=============+=============+
| MSB cell conductance, lowest output /       | 0.57 / 0.40 | 1.07 / 0.70 | 1.21 / 0.58 |
| middle / supply (uS)                        | / 0.33      | / 0.52      | / 0.43      |
+---------------------------------------------+-------------+-------------+-------------+
| lin cell over MSB cell conductance          | 1.53 / 1.45 | 1.31 / 1.38 | 0.49 / 0.68 |
|                                             | / 1.25      | / 1.33      | / 0.67      |
+---------------------------------------------+-------------+-------------+-------------+
| predicted INL on / off (LSB)                | 0.014 /     | 0.026 /     | 0.137 /     |
|                                             | 0.163       | 0.283       | 0.219       |
+---------------------------------------------+-------------+-------------+-------------+

The figure below shows the single-ended INL of OUTP against code at tt with
linearization on and off, from the ``inl`` bench of the CI run of this tree
(schematic). With linearization on, what is left is a sawtooth of the binary
cells within each MSB segment. The model's spectra and the INL against code
at the other corners and in range B are not made yet.

.. image:: plots/inl_range_a_tt.png
