==========================================
Note: linearization gain and the lin units
==========================================

Design
======

Each MSB cell carries two lin units, one for each output. A lin unit is a
lin source (7.5u/0.3u on VBL, about one unit of current), a lin switch to its
output and a diversion switch into the MSB cell's common-source node cs. The
lin units are driven crosswise by LP and LN, between VLL and VLH:

- While the MSB cell steers to the other output, the lin switch joins the
  lin source to its output, and its conductance sits there.
- While the MSB cell steers to the unit's output, the diversion switch sinks
  the lin source into cs. Its current reaches the same output through the
  MSB switch, and its conductance is hidden behind that switch and the
  cascode's gain.

So the lin conductance sits on an output exactly where the MSB cell is not,
and the total conductance of each output hardly depends on the code. One
device carries the lin current in both states, so the MSB step stays 32 units
whatever the lin source's own spread. Its mismatch moves only a constant
offset and the lin conductance, and a lin source needs no area for matching.

The lin source has the cascode's length (0.3u) at about its current density.
The MSB cell's conductance is the sources' drain conductance divided by the
cascode's gain, both near their knee, and per unit of current it moves by
less than 10 % over every corner. The lin source's drain conductance comes
from the same channel-length modulation of a 0.3u device near its knee.
The lin and diversion switches sit at the MSB switch's density (0.8u), so
their gain over the output swing follows the MSB switch's. The diversion
switch is 1.5 times wider than the lin switch: its drain sits at cs, 0.4 to
0.8 V under the lin switch's, and the wider device needs that much less
gate-source voltage, so the lin source's drain is the same in both states.

The levels come from replicas. The lin sources' gate VBL comes from 16
diodes of the lin source's size, each at one unit's current, gated by
LIN_EN. VLH is regulated so that a replica of 32 lin switches, fed 32 units'
current from VBN, holds their sources at refp, the ungated VBL less the
gate-source voltage of a wide 0.3u follower at one unit's current. That puts
the lin source a margin over its knee, as the cascode is over its own. VLL
hangs one PMOS threshold under VLH. The levels' sizes and spread are in the
level regulators note.

Results
=======

The ``cells`` bench takes the I(V) tables of one MSB cell (with its lin
units) and one binary unit at the bias block's levels, and predicts the
single-ended INL of the array by a node solve. It prints the lin over MSB
conductance (the off side's conductance with linearization on less that with
it off, over the on side's with it off) at the lowest output, mid-swing and
the supply. The table below is from the bench's code run on this design's
netlists at the locked corners and the crossings, schematic. The crossed
corners note holds the same figures from ``make crossings``.

+------------------+------------------+-------------+-------------+--------------+
| Point            | Conductance      | INL off     | INL on      | Ratio        |
|                  | ratio low, mid,  | (LSB)       | (LSB)       |              |
|                  | high             |             |             |              |
+==================+==================+=============+=============+==============+
| tt               | 1.37, 1.45, 1.51 | 0.155       | 0.012       | 12.9         |
+------------------+------------------+-------------+-------------+--------------+
| ss_cold          | 1.14, 1.24, 1.30 | 0.147       | 0.021       | 6.85         |
+------------------+------------------+-------------+-------------+--------------+
| ff_hot           | 1.47, 1.58, 1.67 | 0.152       | 0.035       | 4.36         |
+------------------+------------------+-------------+-------------+--------------+
| ss, 1.08 V, 85 C | 1.06, 1.24, 1.30 | 0.206       | 0.042       | 4.94         |
+------------------+------------------+-------------+-------------+--------------+
| ff, 1.08 V, 85 C | 1.02, 1.31, 1.42 | 0.209       | 0.041       | 5.04         |
+------------------+------------------+-------------+-------------+--------------+

The predicted ratio is at least 4.36 at every corner and crossing, against
1.6 to 2.9 before, and the INL with linearization on is at most 0.042 LSB.
The whole DAC confirms it. At ss with 1.08 V and 85 C one run of ``signoff sim
signoff/maelin.toml inl --corner ss_cold --at temp=85`` (extracted array)
reads 0.0413 LSB on, 0.2058 LSB off and a ratio of 4.98, against 0.0417,
0.2062 and 4.94 from the ``cells`` bench. At the locked corners the CI run of
commit 6ce2d13 reads ratios of 12.4, 6.84 and 4.34 at tt, ss_cold and
ff_hot, against 12.9, 6.85 and 4.36 predicted.
The lin source's current differs by at most 0.9 % between its two states.
The conductance ratio stays within 15 % of tt's at mid-swing and the supply
at every point (0.85 to 1.11 of it). At the lowest output it falls to 0.83 of
tt's at ss_cold and to 0.74 to 0.78 at the two hot crossings with 1.08 V.
There the MSB switch is within 33 to 73 mV of its knee at the lowest output
and its conductance rises, while the lin switch, whose source sits a cascode
and a switch lower, stays 0.28 to 0.31 V from its own. That shortfall is
listed in the pending list; the ratio there is still 4.9 and 5.0.

The lin source's own spread moves only a constant offset. The lin and
diversion switches' spread moves the lin source's drain between its two
states, and so the MSB step: in a 60-seed Monte Carlo of one MSB cell at tt
(scratch run of the cell and the bias block with the kit's mismatch models,
schematic) the lin units add 4.6 % to the variance of an MSB step, within
the tenth allowed.

Attempts
========

The table below lists the lin designs tried on the new stack, each on the
``cells`` bench's code at tt, ss_cold, ff_hot and the two hot crossings with
1.08 V (scratch runs on candidate netlists, schematic). "Spread" is the
largest over the smallest conductance ratio over those points and the three
output voltages; "mismatch" is the lin current against the current it must
cancel.

+-----------------------------------------------+-------------+---------+-----------+
| Lin design                                    | Ratio, worst| Spread  | Mismatch  |
+===============================================+=============+=========+===========+
| the landed lin cell and VLH replica on the    | 1.7 at best | 2 to 3  | up to 2.8 |
| new stack, XRV 1.5 to 12 um                   |             |         | %         |
+-----------------------------------------------+-------------+---------+-----------+
| lin switch at the MSB switch's density on     | 1.1         | 1.6     | 4.5 to    |
| VSWH, lin source saturated, extra unit under  |             |         | 5.5 %     |
| the MSB cascode                               |             |         |           |
+-----------------------------------------------+-------------+---------+-----------+
| lin source's drain held at the MSB replica's  | 1.2         | 1.7     | 1 to 3 %  |
| source drain by a second regulator            |             |         |           |
+-----------------------------------------------+-------------+---------+-----------+
| landed lin cell with XRV replaced by a unit   | 1.4         | 5       | 0.6 to    |
| source in triode                              |             |         | 1.9 %     |
+-----------------------------------------------+-------------+---------+-----------+
| lin source and an extra unit each under a     | 0.9         | 1.3     | 1.2 to    |
| copy cascode on a replica level (VLC)         |             |         | 1.9 %     |
+-----------------------------------------------+-------------+---------+-----------+
| one lin source a unit, diverted into cs, 0.2u | 3.5         | 1.4     | up to 1.7 |
| long, diversion switch 1.5u                   |             |         | %         |
+-----------------------------------------------+-------------+---------+-----------+
| the same, 0.3u long, switches at 0.8u (kept)  | 4.4         | 1.6     | under 1 % |
+-----------------------------------------------+-------------+---------+-----------+

The first five designs show the limit of a separate lin cell. At 3.5 % of the
MSB cell's current, a lin cell needs about 1.1 V^-1 of drain conductance
per ampere of its current to reach 1.3 times the MSB cell's conductance.
Only a short device near its knee or a device in triode gives that. A short
device at 9 uA matches far too poorly to carry a current that the extra unit
must cancel, and a device in triode follows its mobility and overdrive, not
the MSB stack's channel-length modulation, so its ratio moved by a factor of
two between tt and ss_cold. The diverted lin source removes the extra unit
and with it the matching, so the short device can be used.

Failures met
============

Diversion switch as wide as the lin switch
------------------------------------------

With both switches 1u the lin source's drain sat 32 to 48 mV lower when
diverted than when on its output, because the diversion switch's drain is at
cs. The lin source, near its knee, then carried a different current in each
state, every MSB step moved by that difference, and the predicted ratio was
2.9 to 3.6. A 1.5 times wider diversion switch brought the two drains within
19 mV and the ratio to 3.5 to 8.0.

Switch width against the output capacitance
-------------------------------------------

The first lin units sat on a 1u MSB switch. Narrowing it to 0.8u for the
array's output capacitance (stack headroom note) moved the MSB switch's gain
and dropped the ratio at ff_hot to 2.6. Scaling the lin and diversion
switches with it and lengthening the lin source to the cascode's 0.3u brought
it to 4.4.
