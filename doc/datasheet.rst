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
| RANGE_A    | input     | 1 selects 8 mA full scale, 0 selects 4 mA; changed only     |
|            |           | with the line idle at mid-scale, then 12.8 us to 1 LSB      |
+------------+-----------+-------------------------------------------------------------+
| LIN_EN     | input     | 1 enables the linearization DAC; changed only with the line |
|            |           | idle at mid-scale, then 9 us to 1 LSB                       |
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
An MSB cell holds 32 units, a 32-unit cascode (6u/0.3u each), a switch pair
of 32 units of 0.8u/0.13u in two fingers, and two lin units. Binary cells use
the same units in counts of 1 to 16, so all sources see the same drain
voltage. The switches are driven to VSWH, which the bias regulates so that the
common-source node sits the cascode's saturation voltage and a margin over the
sources' drains. Every source, cascode and switch keeps at least 23 mV over
its saturation voltage at the lowest output at every corner and crossing of
the specification's ranges, and 57 mV at tt (stack headroom note).

3.2 Linearization
-----------------

Each MSB cell carries one lin unit for each output: a 7.5u/0.3u lin source of
about one unit, a 0.8u lin switch to its output and a 1.2u diversion switch
into the MSB cell's common-source node. While the MSB cell steers away from an
output, that output's lin switch is on and the lin source's conductance sits
on the output. While the MSB cell steers to it, the diversion switch is on and
the lin current reaches the output through the MSB switch, its conductance
hidden behind it. One device carries the lin current in both states, so the
MSB step stays 32 LSB whatever its spread. The lin conductance is about 1.45
times the MSB cell's at tt and follows it within 15 % at mid-swing and the
supply over every corner and crossing. The LIN_EN pin grounds VBL, which
removes the lin currents (linearization note).

3.3 Bias
--------

IREF feeds a cascode master of 12 source and 12 cascode units at the array's
current density. Its gate is shifted one threshold below IREF, so the master's
source drain sits where the array's do. Range B switches in a copy of the
master with its own cascode, which halves every array and lin current and
keeps the cascode density equal to the array's. VBC comes from eight diodes
at about 22 times the cascode unit's density, fed 528 uA, and carries 33 pF
of MOS capacitance. VSWH and VLH are regulated: a replica of 32 MSB units
and a replica of 32 lin switches hold their common-source node and lin
switch source at levels taken from VBC and VBL by wide followers. Each loop
has a PMOS-input amplifier whose mirrored push-pull output reaches within
about 0.1 V of either rail, and a PMOS pass device with a Miller capacitor.
VSWL and VLL are PMOS diodes under VSWH and VLH carrying 0.6 mA each. VSWH
and the lin rails carry 330 pF of MOS decoupling and VSWL 70 pF. No level
depends on a resistor, and every level that the whole array shares is set
by devices of enough area that its own spread is 2.5 mV or less (level
regulators note). The VLH replica is fed from VBN, so VLH and VLL keep
their levels with LIN_EN low. The bias has three loops, the master mirror
closed through the IREF pin by the level shift and the two regulators,
whose phase margins the ``bias_loop`` bench gives (section 4.7).

Both regulators hold their node within 1.8 mV of its reference, with every
amplifier device 68 mV or more from its knee, at the locked corners and the
crossings (section 4.8). At ss with 1.08 V and 85 C the VSWH pass device is
fully on by design: VSWH sits 3.5 mV under VDDA, the replica's node 30.5 mV
under its reference, and the stack keeps 22.7 mV.

3.4 Drivers and logic
---------------------

Each driver is a transmission-gate latch, transparent while CLK is low, with
PMOS output stages from VSWH down to VSWL and, for the MSB drivers, a crossed
lin stage from VLH down to VLL. The logic registers the code, decodes the MSBs
to a 31-bit thermometer and retimes it with the binary bits, with a latency of
two cycles.

3.5 Layout
----------

The array is drawn by a klayout.db script as an 8 by 4 grid of tiles inside a
ring of dummies. Each MSB tile holds one MSB cell with its two lin units, the binary
cells share one tile, and the thermometer order cancels linear and quadratic
gradients to first order. The switch gate lines of the lower two tile rows
leave through the bottom edge and those of the upper two through the top
edge, so the drivers are placed along both edges. The array measures 1101.9
by 421.0 um and passes DRC and LVS. Every bench of the whole DAC simulates
its extraction (capacitance only), with the parallel units merged.

.. image:: ../layout/array.png

3.6 Current budget
------------------

The static currents below are from one run of the ``budget`` bench
(``signoff sim signoff/maelin.toml budget --corner tt`` on commit 90cdde5) at mid-scale code,
with the array extracted. The output current is the sum of both loads, so
it holds the full scale and the lin currents.

+-------------------------------------------+-----------+-----------+---------------+
| Branch                                    | Range A   | Range B   | Range A,      |
|                                           | (mA)      | (mA)      | lin off (mA)  |
+===========================================+===========+===========+===============+
| array, through the output loads           | 8.50      | 4.26      | 8.02          |
+-------------------------------------------+-----------+-----------+---------------+
| bias, reference and level regulators      | 2.83      | 1.84      | 2.83          |
+-------------------------------------------+-----------+-----------+---------------+
| total from VDDA                           | 11.33     | 6.10      | 10.85         |
+-------------------------------------------+-----------+-----------+---------------+

The VSWL and VLL diodes draw 0.6 mA each in range A, through the VSWH and VLH
pass devices. The two 32-unit replicas draw 0.25 mA each in range A and the
VBC diodes 0.53 mA in both ranges. The VLH replica is fed from VBN, so the
bias draws the same with linearization off.

The supply power at 400 MS/s is given in section 4.1. What it holds over
the static 13.6 mW is drawn by the logic, the drivers and the clock buffer
as they switch.

4. Performance
==============

4.1 Results
-----------

The table below gives every row of the specification with its figure from
a clean-clone run of ``.ci/run`` on this design (the tree of commit
90cdde5), that is ``signoff run signoff/maelin.toml``, and the array's row
from ``signoff run signoff/array.toml`` in the same run. The Source column
says where each figure comes from: the transistor-level circuit with the
array extracted from its layout (extracted), the node solve of the
``cells`` bench's schematic cell tables (cells), the cells bench's
schematic operating point (cells op), the real-number model fed by cell
tables of the same corner (model), or the logic's own bench and flow
(logic). The row of the circuit's own SFDR near fs/17 is in words, with
the Source none, since no bench of the project measures it yet. All rows
are for range A with linearization on and no mismatch, unless the row says
otherwise.

+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| Parameter                                                 | Limit                  | tt     | ss_cold | ff_hot | Source    |
+===========================================================+========================+========+=========+========+===========+
| ramp error, whole DAC with decoder (LSB)                  | 1.0 max                | 0.082  | 0.086   | 0.078  | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| 128-code ramp error (LSB)                                 | 1.0 max                | 0.064  |         |        | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| single-ended INL, linearization on (LSB)                  | 0.5 max                | 0.013  | 0.019   | 0.029  | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| single-ended INL, linearization off (LSB)                 |                        | 0.155  | 0.147   | 0.154  | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| linearization gain, off over on                           | 4 min at ss_cold       | 12.0   | 7.58    | 5.33   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| differential INL (LSB)                                    |                        | 0.004  | 0.006   | 0.009  | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| differential INL, worst of 20 seeds (LSB)                 | 1.0 max                | 0.377  |         |        | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| full-scale settling of the differential output to 1 LSB   | 2.5 max                | 1.00   | 1.30    | 0.77   | extracted |
| (ns)                                                      |                        |        |         |        |           |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| full scale, range A (mA)                                  |                        | 8.01   | 7.99    | 8.03   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| range B against half of range A (%)                       | 3 max                  | 0.04   | 0.10    | 0.34   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| supply power at 400 MS/s, sine (mW)                       | 25 max                 | 14.64  |         |        | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| of which the logic (mW)                                   |                        | 0.54   |         |        | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| SFDR near fs/17, worse range (dBc)                        | 66 min                 | 79.0   | 78.2    | 79.0   | model     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| SFDR near fs/17, circuit on transistors, both ranges      | 66 min                 | fails  |         |        | none      |
| (dBc), not measured by a bench (section 4.4)              |                        |        |         |        |           |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| SFDR near fs/3, worse range (dBc)                         | 60 min (stretch)       | 72.9   | 72.5    | 72.8   | model     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| model INL against transistors (LSB)                       | 0.1 max                | 0.0004 | 0.0003  | 0.0002 | model     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| logic bench failures, reset test included                 | 0                      | 0      |         |        | logic     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| worst setup slack, slow and fast (ns)                     | 0 min                  | 0.346  |         |        | logic     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| worst hold slack, slow and fast (ns)                      | 0 min                  | 0.100  |         |        | logic     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| flow violations                                           | 0                      | 0      |         |        | logic     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| bias master mirror, phase margin (deg)                    | 45 min                 | 53.8   | 50.3    | 59.2   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VSWH regulator, phase margin (deg)                        | 45 min (own)           | 51.6   | 68.6    | 49.3   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VLH regulator, phase margin (deg)                         | 45 min (own)           | 51.2   | 53.1    | 50.0   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VSWH regulation, csr - refn (mV)                          | 10 max (own)           | 0.96   | 1.21    | 1.73   | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VLH regulation, pr - refp (mV)                            | 10 max (own)           | 0.91   | 0.26    | 1.66   | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| least amplifier device margin (mV)                        | 20 min (own)           | 122    | 92      | 77     | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| least stack margin, lowest output (mV)                    | 20 min, 50 at tt (own) | 56     | 55      | 54     | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| least MSB stack margin, 20 samples, ss, 1.08 V, 85 C (mV) | 10 min (own)           |        | 18.7    |        | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| least MSB stack margin, 20 samples, ff, 1.08 V, 85 C (mV) | 10 min (own)           |        |         | 33.9   | cells op  |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| gain at ss, 1.08 V, 85 C, node solve                      | 4 min (own)            |        | 5.00    |        | cells     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| gain at ff, 1.08 V, 85 C, node solve                      | 4 min (own)            |        |         | 5.34   | cells     |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VBN after power-up (us)                                   | 20 max (own)           | 6.7    | 6.7     | 7.2    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VBL after power-up (us)                                   | 20 max (own)           | 5.4    | 5.3     | 6.2    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VBC after power-up (us)                                   | 20 max (own)           | 6.3    | 6.5     | 6.6    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VSWH after power-up (us)                                  | 20 max (own)           | 6.1    | 6.5     | 6.2    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VSWL after power-up (us)                                  | 20 max (own)           | 6.9    | 7.8     | 6.8    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VLH after power-up (us)                                   | 20 max (own)           | 5.5    | 5.7     | 5.6    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| VLL after power-up (us)                                   | 20 max (own)           | 6.4    | 6.9     | 6.2    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| full scale after power-up (us)                            | 20 max (own)           | 13.8   | 14.7    | 13.4   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| full scale after RANGE_A changes (us)                     | 20 max (own)           | 12.2   | 12.8    | 11.8   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| full scale after LIN_EN changes (us)                      | 20 max (own)           | 3.4    | 4.3     | 2.3    | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+
| array output capacitance at 1 GHz, mid-scale code (fF)    | 1200 max (own)         | 1079   | 1084    | 1069   | extracted |
+-----------------------------------------------------------+------------------------+--------+---------+--------+-----------+

Settling is read on the differential output V(OUTN) - V(OUTP), within 1
differential LSB. Each output alone does not settle to 1 LSB within 2.5 ns
at tt and ss_cold, because a common tail that cancels in the difference
remains.

The capacitance at an output rises with the number of MSB cells steered to
it and is above 1200 fF toward full scale.

The linearization gain is judged at ss_cold among the locked corners, and
the project's own rows hold it at the two hot crossings with 1.08 V, where
linearization off is worst of every point. It is least at ff_hot (5.33),
where the lin units give slightly too much conductance, while the INL with
linearization on stays at 0.029 LSB.

4.2 Cell characterization
-------------------------

The ``cells`` bench characterizes one MSB cell with its lin units and one
binary cell at the bias block's own levels and solves the array's output
nodes from their I(V) tables. The MSB conductance is the on side's with
linearization off, and the lin conductance the off side's with it on less
that with it off. The table below gives its figures at each corner, from one
run of ``signoff sim signoff/crossings.toml cells`` at each corner in ``make
crossings`` on commit 6ce2d13 (schematic cells).

+------------------------------------------+-------+---------+--------+
| Figure                                   | tt    | ss_cold | ff_hot |
+==========================================+=======+=========+========+
| MSB cell conductance, lowest output (uS) | 0.43  | 0.41    | 0.45   |
+------------------------------------------+-------+---------+--------+
| MSB cell conductance, middle (uS)        | 0.34  | 0.32    | 0.36   |
+------------------------------------------+-------+---------+--------+
| MSB cell conductance, supply (uS)        | 0.29  | 0.27    | 0.30   |
+------------------------------------------+-------+---------+--------+
| lin over MSB conductance, lowest output  | 1.37  | 1.14    | 1.47   |
+------------------------------------------+-------+---------+--------+
| lin over MSB conductance, middle         | 1.45  | 1.24    | 1.58   |
+------------------------------------------+-------+---------+--------+
| lin over MSB conductance, supply         | 1.51  | 1.30    | 1.67   |
+------------------------------------------+-------+---------+--------+
| predicted INL on (LSB)                   | 0.012 | 0.021   | 0.035  |
+------------------------------------------+-------+---------+--------+
| predicted INL off (LSB)                  | 0.155 | 0.147   | 0.152  |
+------------------------------------------+-------+---------+--------+
| lin current, diverted against on (%)     | 0.24  | 0.48    | 0.58   |
+------------------------------------------+-------+---------+--------+
| least stack margin, lowest output (mV)   | 57    | 51      | 60     |
+------------------------------------------+-------+---------+--------+

The figure below shows the MSB cell's output conductance, on side and off
side, against the drop of the output under the supply at the three corners,
from the cell tables of the ``model`` bench (range A, linearization on).

.. image:: plots/model_cell_conductance.png

4.3 INL against code
--------------------

The figures below show the single-ended INL of OUTP against code at tt with
linearization on and off, in range A (``inl`` bench of the same CI run) and
in range B (one run of ``signoff sim signoff/maelin.toml inl --corner tt
--at range_sel=0`` on commit 6ce2d13), both with the array extracted.
What is left with linearization on is a sawtooth of the binary cells within
each MSB segment. In range B the lin units carry half their range A current
along with the MSB cells, and the INL falls from 0.080 to 0.021 LSB, a gain
of 3.74. No row judges range B's INL.

.. image:: plots/inl_range_a_tt.png

.. image:: plots/inl_range_b_tt.png

4.4 Spectra of the model
------------------------

The model (``model/maelin_model.sv``) solves each output node in 64 fixed
sub-steps of the period from the cells' currents, output conductance and
capacitance against drain voltage, read from tables that the ``model``
bench characterizes at the corner, with the 50 ohm load and 1 pF. The
figures below give its differential output spectra at tt in both ranges,
for a coherent tone of 4,096 conversions at -0.5 dBFS near fs/17 and near
fs/3, from one run of ``signoff sim signoff/maelin.toml model --corner tt``
on commit 6ce2d13. Near fs/17 the SFDR is 78.9 dBc, 1.3 dB under the
80.2 dBc floor that a 10-bit tone's quantization sets. The model leaves out charge injection, clock
feedthrough, skew between drivers and the bias rails' response, so its SFDR
bounds the circuit's from above. The circuit on transistors, with the array
extracted, fails 66 dBc near fs/17 at tt in both ranges, limited by the
second harmonic of the switching transients that the model leaves out. No
bench of the project measures the circuit's SFDR yet (pending
``sfdr_circuit``).

.. image:: plots/model_spectrum_fs17_tt.png

.. image:: plots/model_spectrum_fs3_tt.png

4.5 Logic timing
----------------

The logic is placed and routed by the kit's stock OpenROAD flow at 400 MHz
and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5 % derate. T and B must settle before the falling edge of
CLK, when the driver latches open, and must hold until the latches close
after the rising edge. The clock buffer's delay with the latch hold time is
0.092 ns at ff_hot, where the race is tightest, and it is the outputs'
minimum delay in the flow's constraints. The 130 by 130 um block holds 169
cells. The kit's density rules are left to the chip after fill, and the
flow's deck reports 13 density markers on the block alone.

4.6 Crossed corners
-------------------

The short benches were run at seven crossings of supply, temperature and the
passives' corner, outside CI (``make crossings``). Every row that holds at
every corner holds at all seven: range_b, settle_fs, func, bias_stability
and the single-ended INL with linearization on. The predicted linearization
gain is 4.36 or more at every corner and crossing, and a whole-DAC ``inl``
run at ss with 1.08 V and 85 C, where linearization off is worst, reads
4.98. The least stack margin is 23 mV there. The lin over MSB conductance at
the lowest output falls to 0.74 to 0.83 of its tt value at ss_cold and the
hot crossings with 1.08 V, which is listed as an open item (crossed corners
note).

The table of the crossings note is from ``make crossings`` on commit
6ce2d13. On the redone regulators the ``cells`` bench (``signoff sim``,
schematic) reads a predicted linearization gain of 5.00 or more, a stack
margin of 22.7 mV or more, both regulators within 1.8 mV and every
amplifier device 68 mV or more from its knee at every crossing where the
supply allows (level regulators note); the other short benches were not run
again at the crossings.

4.7 Bias loop, power-up and mode changes
----------------------------------------

The master mirror is a loop through the IREF pin: the level shift XMD
carries IREF onto the master's gate, and the master pulls IREF back. The
``bias_loop`` bench cuts the loop at XMD's source and measures its gain in
both ranges with 0.1 to 2 pF and 1 MOhm on the pin (bias loop note). The
table below gives its figures from CI's run of the tree of commit 90cdde5
(transistor level, extracted array). Range B, whose doubled master raises
the unity gain, with 1 to 1.5 pF on the pin is the worst point, and its
margin is the row of section 4.1. The same bench cuts the VSWH and VLH
regulators at their amplifiers' input gates, and the last two lines give
their worst margins over both ranges, each in range B.

+-------------------------------------+--------+---------+--------+
| Figure                              | tt     | ss_cold | ff_hot |
+=====================================+========+=========+========+
| phase margin, range A (deg)         | 67.0   | 62.9    | 72.9   |
+-------------------------------------+--------+---------+--------+
| unity gain at the worst point (MHz) | 20.8   | 24.0    | 17.0   |
+-------------------------------------+--------+---------+--------+
| closed-loop peaking (dB)            | 1.54   | 2.08    | 0.77   |
+-------------------------------------+--------+---------+--------+
| VSWH regulator, phase margin (deg)  | 51.6   | 68.6    | 49.3   |
+-------------------------------------+--------+---------+--------+
| VLH regulator, phase margin (deg)   | 51.2   | 53.1    | 50.0   |
+-------------------------------------+--------+---------+--------+

The ``powerup`` bench holds the bias, the drivers at code 512 with their
latch clock held, and the extracted array. VDDA ramps from zero in 1 us,
and IREF comes from a 1:1 PMOS mirror of a 100 uA sink on the same supply.
The full scale is read as I(OUTP) + I(OUTN), which does not depend on the
code, and 1 LSB is the full scale of the range in force over 1023. After
the power-up the bench switches RANGE_A to range B and back, then LIN_EN
off and on. The time of each rail, of the full scale and of each mode
change is a row of section 4.1. Every time is limited by the 5 kOhm filter
resistor XRF into the 300 pF of array gates, a time constant near 1.5 us.

In CI's run of the tree of commit 90cdde5 the full scale no longer
overshoots during power-up (30 %, 39 % and 3 % at tt, ss_cold and ff_hot
before the level regulators were redone, when VBC came up late). A change
to range B first moves the full scale the wrong way by 89 to 99 LSB for
about 0.27 us, against 20 to 23 LSB before. This is not traced; the lead
is the VBC diodes' 16-times mirror of VBP, whose current the range switch
steps. The change back kicks by 11 to 14 LSB. LIN_EN changes overshoot by 3 to 8
LSB, against 26 to 41 before, since VLH and VLL keep their levels (mode
change note). The differential output carries a change of the full scale
in proportion to the code's distance from mid-scale, so a mode pin is
changed only while the line idles at mid-scale. A run of the whole
DAC playing a tone through a change to range A follows the block bench's
recovery within 0.2 % (mode change note).

4.8 Level regulation and matching
--------------------------------

The ``cells`` bench reads the two regulators at an operating point of three
bias blocks (range A, range B, and range A with linearization off) with one
cell of each kind at the lowest output. The table below gives its figures
at the three corners from CI's run of the tree of commit 90cdde5
(schematic); the level regulators note gives the crossings.

+---------------------------------------------------+--------+---------+--------+
| Figure                                            | tt     | ss_cold | ff_hot |
+===================================================+========+=========+========+
| csr - refn, larger of ranges A and B (mV)         | 0.96   | 1.21    | 1.74   |
+---------------------------------------------------+--------+---------+--------+
| pr - refp, larger of ranges A and B (mV)          | 0.91   | 0.26    | 1.66   |
+---------------------------------------------------+--------+---------+--------+
| least amplifier device margin, both ranges (mV)   | 122    | 92      | 77     |
+---------------------------------------------------+--------+---------+--------+
| VSWH under the supply, range A (mV)               | 177    | 12.8    | 346    |
+---------------------------------------------------+--------+---------+--------+
| VLH with linearization off less on (mV)           | 0.005  | 0.002   | 0.015  |
+---------------------------------------------------+--------+---------+--------+

At ss with 1.08 V and 85 C, the one point where the supply leaves the VSWH
pass device no room, the loop saturates in both ranges: VSWH sits 3.5 mV
under VDDA, csr 30.5 mV under refn in range A, and the least stack margin
is 22.7 mV. The VLH loop regulates there within 0.8 mV.

The ``margins`` bench runs the range A bias block with the same cells
with 20 mismatch samples at the two hot crossings with 1.08 V. The table
below gives the spread of each level and the least MSB stack margin over
the samples (``signoff sim`` on commit 90cdde5, schematic). VSWH and VLH
follow VBC and VBL by design, so their own part is given.

+-------------------------------------------+----------------+----------------+
| Figure                                    | ss, 1.08 V,    | ff, 1.08 V,    |
|                                           | 85 C           | 85 C           |
+===========================================+================+================+
| VBC, sigma (mV)                           | 1.4            | 1.4            |
+-------------------------------------------+----------------+----------------+
| VSWH less VBC, sigma (mV)                 | saturated      | 2.3            |
+-------------------------------------------+----------------+----------------+
| csr - refn, sigma (mV)                    | 2.4, saturated | 0.7            |
+-------------------------------------------+----------------+----------------+
| VLH less VBL, sigma (mV)                  | 2.5            | 2.5            |
+-------------------------------------------+----------------+----------------+
| pr - refp, sigma (mV)                     | 0.8            | 0.8            |
+-------------------------------------------+----------------+----------------+
| VBL, sigma (mV)                           | 0.8            | 0.8            |
+-------------------------------------------+----------------+----------------+
| least MSB stack margin, worst of 20 (mV)  | 18.7           | 33.9           |
+-------------------------------------------+----------------+----------------+
| least binary unit margin, worst of 20     | 6.6            | 23.6           |
| (mV), not judged                          |                |                |
+-------------------------------------------+----------------+----------------+

The one-unit binary cell's single switch has a threshold spread near 12 mV.
Its share of the full scale is one LSB, and it is printed apart.

5. Verification
===============

Seven faults are planted, each a patch that CI applies to a copy, and the
table below gives the check that must catch each.

+----------------------------------------------+---------------------------------+
| Fault                                        | Caught by                       |
+==============================================+=================================+
| range B copy's cascode left open             | row range_b                     |
+----------------------------------------------+---------------------------------+
| MSB cells' diversion switches draining into  | row inl_lin_gain_hot_slow       |
| the sources' node instead of cs              | (cells)                         |
+----------------------------------------------+---------------------------------+
| VSWH regulator built without its Miller      | row vswh_stability (bias_loop)  |
| capacitor                                    |                                 |
+----------------------------------------------+---------------------------------+
| lin gate lines swapped on the lin and        | LVS of the array                |
| diversion switches in the layout             |                                 |
+----------------------------------------------+---------------------------------+
| binary bits taken one cycle early            | row logic_bench                 |
+----------------------------------------------+---------------------------------+
| bias filter resistor XRF drawn three times   | row bias_stability              |
| long                                         |                                 |
+----------------------------------------------+---------------------------------+
| VBC from one 1.15u/0.3u diode, the earlier   | row margin_mc_hot_slow          |
| design, at nearly the same level             | (margins, 20 samples)           |
+----------------------------------------------+---------------------------------+

Rows that are not met, crossings that fail and the project's own figures
that are not met stand in ``signoff/pending`` with their figures.
