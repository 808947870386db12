==================================================
Note: the cell stack's headroom and the VSWH rail
==================================================

Design
======

Every MSB and binary unit is a 10u/4u source, a 6u/0.3u cascode on VBC and a
0.8u/0.13u switch pair of two fingers. At the lowest output (VDDA - 0.414 V in
range A) the three devices share what is left over the ground. Two levels
divide it.

- VBC comes from diode-connected NMOS at about 22 times the cascode unit's
  density (XNC, first one 1.15u/0.3u device at 33 uA, now eight devices of
  two 1.2u fingers at 528 uA, level regulators note). The sources' drains
  then sit a cascode overdrive over their own saturation voltage, and follow
  it when hot. No resistor sets the level, so the passives' corner does not
  move it.
- VSWH, the switch high level, is regulated. A replica of four units (XRS,
  XRK, XRQ; now 32 units) has its common-source node held at refn, which
  is VBC less the gate-source voltage of a wide 0.3u follower at one unit's
  current, about the cascode's saturation voltage and a margin over the
  sources' drains. A PMOS-input amplifier drives a 1500u PMOS pass device
  (now 600u). Where the supply is too low for the level (ss with 1.08 V and
  85 C), the amplifier saturates and VSWH sits 3 mV under VDDA. The
  common-source node thus sits where the source and cascode need it, and
  the switch takes what remains.

VSWL hangs one PMOS threshold under VSWH, and VSWH carries 330 pF. The
regulator is a second loop in the bias block, and ``bias_loop`` cuts it at the
replica switch's source (row ``vswh_stability``). The amplifier and the
levels' matching were redone afterwards (level regulators note); the
margins below are of the design at the time.

The margins (vds - vdss of the PSP model) at the lowest output come from
the ``cells`` bench's operating point, one cell of each kind with OUTP at the
lowest output, schematic. The table below gives the MSB stack's margins
and, for comparison, those of the design before this change at the same
points.

+------------------------+------------------------------+------------------------------+
| Point                  | Before: source, cascode,     | Now: source, cascode,        |
|                        | switch (mV)                  | switch (mV)                  |
+========================+==============================+==============================+
| tt                     | 51, 124, 82                  | 57, 61, 208                  |
+------------------------+------------------------------+------------------------------+
| ss_cold                | 57, -23, 157                 | 55, 51, 155                  |
+------------------------+------------------------------+------------------------------+
| ff_hot                 | 30, 282, -3                  | 60, 75, 247                  |
+------------------------+------------------------------+------------------------------+
| ss, 1.08 V, 85 C       | 11, -35, 96                  | 48, 23, 73                   |
+------------------------+------------------------------+------------------------------+
| ff, 1.08 V, 85 C       | 4, 84, -25                   | 51, 50, 33                   |
+------------------------+------------------------------+------------------------------+

The "before" figures are the ``cells`` bench's margins on the landed design
(``signoff sim`` at the three corners and ``signoff sim
signoff/crossings.toml cells`` at the crossings). The "now" figures come from
the same bench code run on this design's netlists at every point. The binary
unit reads within 3 mV of the MSB stack everywhere. The passive crossings
read exactly as their device corner, since no level depends on a resistor.
The rows ``stack_margin`` (20 mV at every corner) and ``stack_margin_typ``
(50 mV at tt) hold the figure in CI, and ``make crossings`` prints it at the
crossings (crossed corners note).

Failures met
============

A regulator without compensation
--------------------------------

The first regulator had 70 pF on VSWH and nothing else. VSWH is a
high-impedance node (the pass device's drain, and the VSWL diode, whose far
end its own capacitor holds), so the pass gate and VSWH made two low poles. A
scratch loop-gain run of the bias block alone (Middlebrook's injections at the
replica switch's source, 16 pF of switch gates on VSWH, six points) read 28 to
33 deg in range A. A capacitor from the amplifier's output to ground only
moved the crossing down and left 18 to 29 deg. A Miller capacitor between
the pass gate and VSWH splits the two poles: 10 pF with 90 pF on the rail
read 60 to 82 deg in the same run. With 340 pF now on VSWH, 30 pF reads
62.5 deg at tt in ``bias_loop`` with the extracted array.

Switch width against the output capacitance
-------------------------------------------

A 1.0u switch lowered the switch's gate-source voltage enough to leave the
cascode 33 mV at ss, 1.08 V, 85 C. The drawn array then read 1550 fF at each
output against the ``array_cout`` row's 1200 fF, because every output carries
992 switch drains. The switch went back to 0.8u, in two fingers that share
their drain, and the cascode widened from 5u to 6u to win back its
saturation voltage. The regulator's follower (XFX, 180u) is set so that the
switch keeps 33 mV at ff, 1.08 V, 85 C, where the supply is low but the
regulator still works.

A 70 pF VSWH rail left a settling tail
--------------------------------------

With 70 pF on VSWH the ``settle`` bench read 2.60 ns at ss_cold against
2.5 ns. A full-scale step draws about 1 pC of switch gate charge from VSWH,
which dipped 11 mV. Every common-source node and every lin source's drain
moved with it and recovered over 2 ns, which left a tail of 1 to 2 LSB. With
330 pF the dip is under 3 mV and the tail is gone. Both runs were the
``settle`` deck at ss_cold with more nodes saved, on the array extracted from
its layout at the time. With the final array the CI run of commit 6ce2d13
reads 1.00, 1.27 and 0.76 ns at tt, ss_cold and ff_hot.
