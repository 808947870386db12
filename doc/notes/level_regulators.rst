=====================================================
Note: the level regulators and the levels' matching
=====================================================

Design
======

VSWH and VLH are each regulated by a loop. A replica holds one node at a
reference through an error amplifier and a PMOS pass device: the replica
stack's common-source node csr at refn for VSWH, and the replica lin
switch's source pr at refp for VLH. Both amplifiers have the same form.

- A PMOS pair of 80u/0.5u in eight fingers, fed 33 uA by a 40u/1u tail from
  VBP. The VSWH pair sits on its own well, tied to its source, which lowers
  its gate-source voltage by about 30 mV, so the tail keeps its knee at
  1.08 V with inputs of 0.38 to 0.5 V. The VLH pair, whose inputs are 0.17
  to 0.22 V, keeps the supply's well, so that its drains sit far enough
  under its source.
- NMOS diodes of 8u/4u under the pair, each mirrored once: one side pulls
  the pass gate down directly, the other through a 32u/2u PMOS mirror pulls
  it up. The output reaches within about 0.1 V of either rail, so the pass
  gate has its whole range: 0.1 V at ss with 1.08 V and 85 C, where the pass
  device must be fully on, to 1.04 V at ff_hot in range B.
- The pass devices are 600u (VSWH) and 300u (VLH), 0.13u long, in fingers of
  10u, each with a 30 pF Miller capacitor to its rail.

The levels that every cell shares come from devices of enough area that
their own spread stays within about 2.5 mV.

+--------------------------------+-------------------------------------------+-------------+
| Level                          | Devices                                   | Current,    |
|                                |                                           | range A     |
+================================+===========================================+=============+
| VBC                            | eight diodes of two 1.2u/0.3u fingers,    | 528 uA      |
|                                | fed by a 640u/1u PMOS mirror of VBP       |             |
+--------------------------------+-------------------------------------------+-------------+
| VSWH (replica)                 | 32 source and 32 cascode units, 16        | 250 uA      |
|                                | separate switch devices of two units      |             |
+--------------------------------+-------------------------------------------+-------------+
| VBL                            | 16 lin-source-sized diodes fed from 16    | 125 uA      |
|                                | array units through a PMOS mirror         |             |
+--------------------------------+-------------------------------------------+-------------+
| VLH (replica)                  | 16 separate lin switch devices of two     | 250 uA      |
|                                | units, fed by 32 array units on VBN       |             |
+--------------------------------+-------------------------------------------+-------------+
| refn, refp                     | 180u and 200u followers at one unit       | 8 uA each   |
+--------------------------------+-------------------------------------------+-------------+

The kit draws a device's length and width once per instance and scales only
its threshold draw by the root of m, so copies made with m share one length
draw. For the 0.13u replica switches that draw dominated, and they are
separate instances. The VLH replica's current comes from array units on VBN
rather than from lin sources on VBL, so the spread of the VBL diode against
the replica source no longer moves VLH, and the replica carries its current
with LIN_EN low as well. VLH and VLL then keep their levels in both LIN_EN
states (VLH moves by under 0.02 mV and VLL sits at 0.13 to 0.19 V), and
``mode_lin`` fell from 7.8 to 3.4 us at tt.

Regulation
==========

The table below gives the larger regulation error of ranges A and B and
the least margin (|vds| - |vdss|) of every amplifier device over both
ranges, from the ``cells`` bench (schematic, one ``.op`` of three bias
blocks with one cell of each kind) at the locked corners and the crossings,
``signoff sim`` on commit 0b8ffb4. The landed design's figures come from a
scratch ``.op`` of the same circuit on commit 606466f.

+--------------+---------------------------------+---------------------------------+
| Point        | Before: csr - refn, pr - refp,  | Now: csr - refn, pr - refp,     |
|              | least amplifier margin (mV)     | least amplifier margin (mV)     |
+==============+=================================+=================================+
| tt           | 7.9, 4.1, 65                    | 1.0, 0.9, 122                   |
+--------------+---------------------------------+---------------------------------+
| ss_cold      | 6.0, 10.9, -20                  | 1.2, 0.3, 92                    |
+--------------+---------------------------------+---------------------------------+
| ff_hot       | 26.9, 77.5, -150                | 1.7, 1.7, 77                    |
+--------------+---------------------------------+---------------------------------+
| ss_hot_low   | 29.8, 6.4, -110 (saturated)     | 30.5, 0.8, -175 (saturated)     |
+--------------+---------------------------------+---------------------------------+
| ff_hot_low   | 11.0, 8.3, -19                  | 1.6, 1.6, 68                    |
+--------------+---------------------------------+---------------------------------+
| ss_cold_high | 5.5, 1.4, 155                   | 0.5, 0.4, 159                   |
+--------------+---------------------------------+---------------------------------+
| tt_vddd_low  | 12.6, 10.8, 22                  | 1.0, 1.0, 137                   |
+--------------+---------------------------------+---------------------------------+
| tt_vddd_high | 3.4, 3.3, -21                   | 0.9, 0.9, 107                   |
+--------------+---------------------------------+---------------------------------+

``ff_res_slow`` reads as ``ff_hot`` and ``ss_res_fast`` as ``ss_cold``, since
no level depends on a resistor. Scratch points at sf and fs, 1.32 V and
-20 C and 1.08 V and 85 C, read 3.7 mV or less with 35 mV or more. The rows
``vswh_regulation``, ``vlh_regulation`` (10 mV) and ``regulator_margin``
(20 mV) hold the figures at the three locked corners.

At ss with 1.08 V and 85 C the VSWH loop saturates by design in both ranges:
the amplifier drives the pass gate to 0.1 V, VSWH sits 3.5 mV under VDDA,
and csr stays 30.5 mV (range A) and 5.2 mV (range B) under refn. The
output's pull-down is then in triode. The stack keeps 22.7 mV there, its
least margin anywhere. At ss_cold VSWH sits 12.8 mV under VDDA with the
pass device near triode, so the loop's gain falls to 20 dB in range A, and
the loop still holds csr within 1.2 mV of refn. The VLH loop regulates at
every point.

With the regulators in regulation their loops have 50 to 61 dB of gain at
DC (42 dB for VSWH at ss_cold in range B, 20 dB in range A), and the loop
bench reads 49.3 deg or more (ff_hot, range B, VSWH) at the locked corners
and the four crossings run (``signoff sim``, schematic).

Matching
========

The ``margins`` bench runs the cells bench's ``.op``, with the range A bias
block alone, with 20 mismatch samples at ss with 1.08 V and 85 C and at ff
with 1.08 V and 85 C, and the same deck without mismatch for the offsets.
The table below gives the spread of each level over the 20 samples
(``signoff sim`` on commit 90cdde5, schematic) and, for comparison, that of
the landed design in a scratch run of the same points with other seeds.

+-------------------------------+----------------------+----------------------+
| Figure (sigma over 20, mV)    | Before, ff 1.08 V    | Now, ff 1.08 V 85 C  |
|                               | 85 C                 | (ss 1.08 V 85 C)     |
+===============================+======================+======================+
| VBC                           | 6.1                  | 1.4 (1.4)            |
+-------------------------------+----------------------+----------------------+
| VSWH                          | 9.0                  | 2.9 (saturated)      |
+-------------------------------+----------------------+----------------------+
| VSWH less VBC                 |                      | 2.3 (saturated)      |
+-------------------------------+----------------------+----------------------+
| csr - refn                    | 1.6                  | 0.7 (2.4)            |
+-------------------------------+----------------------+----------------------+
| VLH                           | 8.4                  | 2.7 (2.8)            |
+-------------------------------+----------------------+----------------------+
| VLH less VBL                  |                      | 2.5 (2.5)            |
+-------------------------------+----------------------+----------------------+
| pr - refp                     | 1.9                  | 0.8 (0.8)            |
+-------------------------------+----------------------+----------------------+
| VBL                           | 2.1                  | 0.8 (0.8)            |
+-------------------------------+----------------------+----------------------+
| least MSB stack margin, worst | 15.0                 | 33.9 (18.7)          |
| of 20 (mV)                    | (12.6)               |                      |
+-------------------------------+----------------------+----------------------+

VSWH follows VBC, and VLH follows VBL, by design, since the common-source
node must follow the sources' drains and the lin source's drain its gate.
Their own part (the replica switches, the amplifier and the follower) reads
2.3 and 2.5 mV; the 16 replica switch devices hold 3.3 um2 of gate, 2.1 mV
of threshold spread by hand. A spread of 2 mV in all would take about 1.5
times the replicas' area and current, so the aim is listed as open
(``level_sigma``). What the stack sees is its margin, which the rows
``margin_mc_hot_slow`` and ``margin_mc_hot_fast`` hold at 10 mV over the 20
samples. At ss with 1.08 V and 85 C the VSWH loop is saturated, so VBC's
offset lands on the cascode there and that point is the tighter one. The
one-unit binary cell, whose single switch has a threshold spread near 12
mV, is printed apart (``margin_bin_min_mv``, 6.6 mV at worst at ss with
1.08 V and 85 C) and not judged.

The planted fault ``vbc_diode_small`` puts back the one 1.15u/0.3u diode fed
33 uA, at nearly the same level. Its threshold spread of 6.6 mV took the
worst margin of a scratch run of the 20 seeds to 4.5 mV at ss with 1.08 V
and 85 C, and in CI's run of the tree of commit 90cdde5 it reads -0.5 mV
there, failing ``margin_mc_hot_slow``.

Failures met
============

Amplifier output short of the pass gate
---------------------------------------

The landed amplifier was a PMOS pair with an NMOS mirror load, whose output
reaches at most one PMOS gate-source voltage over its inputs less the pair's
knee, near 0.7 V. At ff_hot the pass gate must sit about 0.3 V under 1.32
V, so XA2 and XB2 sat in triode and the loops held csr 24 to 27 mV and pr
47 to 77 mV off their references. The mirrored push-pull output reaches
within one knee of the supply.

Tail in triode at low supply
----------------------------

At 1.08 V the tails XAT and XBT had 5 to 85 mV too little at ss_cold, tt
and the hot crossings, because the pair's 20u single-finger gate-source
voltage at 16 uA was 0.43 to 0.56 V over inputs of up to 0.49 V. The
pairs became 80u in eight fingers, the VSWH pair on its own well.

Wide single PMOS fingers
------------------------

The kit's PSP model gives a PMOS finger wider than about 10u a far higher
threshold: at a fixed 1.65 uA per um, a 0.5u device needs 0.49 V of
gate-source voltage up to 10u per finger, 0.53 V at 20u, 0.68 V at 40u and
0.77 V at 80u (scratch ``.op``, tt). The first wide pair, one 80u finger,
raised the tails' need instead of lowering it, and every mirror from VBP
had been one 40u finger. Every PMOS of the bias that this change touched is
now drawn in fingers of 10u or less. An NMOS at fixed density needs 90 mV
less from 1u to 180u wide, smoothly, and is left as it was.

VLH pair on its own well
------------------------

With its well tied to its source, the VLH pair's gate-source voltage fell to
0.37 V, and with inputs near 0.2 V its drains, one NMOS gate-source voltage
up, sat in triode (-1 to -34 mV at ff_hot and the hot crossings). The VLH
pair shares the supply's well.

Output PMOS at its knee
-----------------------

The first output mirror, 8u/2u, needed about 0.3 V at 16 uA and read -57 to
-94 mV at ff_hot, where the 10u-finger pass device wants its gate near 1.05
V. At 32u/2u its knee is near 0.1 V.

Replica copies made with m
--------------------------

With the replica switches as one device of m = 32, a 20-seed scratch run
read 4.4 mV of spread on VSWH and 5.1 to 5.3 mV on VLH, about twice the threshold
spread, because the kit's length draw of 2 nm on 0.13u is not scaled by m.
Sixteen separate devices of two units read 2.5 mV and, with the lin
replica's current from VBN, 2.0 mV in the same scratch run.

VLH replica fed from VBL
------------------------

With its sources on VBL the lin replica's current carried the spread of
the VBL diode against the replica sources, which reached VLH through the
replica switch (2.7 to 3.8 mV of VLH less pr). Sixteen units in the VBL
diode halved VBL's spread but left 2.7 mV. The replica's current now comes
from 32 array units on VBN.

Loop cut at a gate
------------------

With 16 replica switches the VSWH loop has no single source to cut, so the
loop bench cuts each regulator at its amplifier's input gate. The bench
injects from the driven side into the driving one, and with the gate as the
cut terminal the first run read the loop gain upside down (-2 to -6 dB at
every frequency, read as a saturated loop). Each loop now names whether its
cut terminal drives the node or is driven by it, and the bench orders the
cut's ports to match.

VBC's current and the DC sweeps
-------------------------------

In CI's run of the design with eight VBC diodes (commit 0b8ffb4) every row
but one was met, but the whole run used 214 core-minutes: the ``inl`` bench
took 18.3 core-minutes at ff_hot against 6.3 on the landed design, with 168
fallbacks to gmin stepping in the sweep with linearization on against 58
(piece starts included), and one ``mc`` sample (5) stopped at code 320,
where Newton and every fallback failed. Scratch runs of CI's slowest ff_hot
piece (codes 768 to 1023), with the bias block edited in CI's netlist, read
97 fallbacks in 232 s with the eight diodes, 29 in 79 s with four, 1 in 22
s with two and 1 in 25 s with one, and the landed design 39. ``itl2=200``,
``nodedamping``, ``gminfactor=100``, ``pivrel``, ``pivtol`` and the sparse
solver in place of KLU each left the 97 as they were, in 198 to 473 s. CI's
run of the four-diode design (commit 1612f1b), whose netlist differs from
the scratch one only in its text, read 96 in the same piece and used 218
core-minutes. The count moves with the netlist's text as much as with the
circuit, as the DC sweep note found for other small changes, so VBC stays
at eight diodes. The DC sweep now restarts a piece at a code that fails to
converge, from that code with ``itl2=200`` (DC sweep note), and seed 5 then
reads 0.309 LSB of differential INL in a scratch run.
