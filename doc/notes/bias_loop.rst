======================================================
Note: bias loops, the master mirror and the regulators
======================================================

The loop
========

IREF feeds the master's cascode XMC0, and the level shift XMD drops IREF by
one threshold onto vbm, the gate of the master source XM0. A rise of IREF
raises vbm, the master sinks more and pulls IREF back down, so the master
mirror is a feedback loop through the pin. Its gain at DC is the master's
transconductance over that of the shift sink XMS, about 24 dB at every
corner. The dominant pole is vbm, with 8 pF of master gates and, above
about 100 kHz, the 5 kOhm of XRF into the 300 pF of array gates. The second
pole is the IREF pin, whose resistance is about 1/gm of XMD and whose
capacitance is the pin's load, so a heavier pin moves it in. Range B
switches in the copy of the master, whose transconductance raises the unity
gain by about 1.7 times, and the loop has less margin there.

XRF loads vbm near the unity gain, which holds the unity gain off the pin's
pole. A longer filter resistor costs margin: 60u instead of 19u left 42
degrees at ss_cold in range B (the planted fault
``filter_resistor_long``).

The bench
=========

``bias_loop`` cuts XMD's source off vbm in a copy of the bias block taken
from the netlist that signoff supplies. Every path from vbm back to IREF
passes through XMD, so this cut opens the loop once. A series voltage source
and a shunt current source at the cut give the voltage and current loop
gains in two AC runs, and Middlebrook's combination
T = (Tv Ti - 1) / (Tv + Ti + 2) keeps the loading on both sides. The
formula was checked on a one-pole loop with finite impedances on both sides
against its analytic gain. IREF is fed by an ideal 100 uA with 1 MOhm and
0.1, 0.2, 0.5, 1, 1.5 or 2 pF to ground, and the extracted array hangs on
the rails at mid-scale. The bench prints the worst phase margin over both
ranges and all pin loads, the unity-gain frequency at that point, the
highest unity gain, and the closed loop's peaking, the largest rise of the
magnitude of T/(1+T) over its DC value.

Figures
=======

The table below gives the bench's figures at the locked corners
(one run of ``signoff sim signoff/maelin.toml bias_loop`` at each corner on
commit 6ce2d13, transistor level with the array extracted). The worst point
is range B with 1 to 1.5 pF on the pin.

+-------------------------------------+--------+---------+--------+
| Figure                              | tt     | ss_cold | ff_hot |
+=====================================+========+=========+========+
| phase margin, range A (deg)         | 67.0   | 62.9    | 72.9   |
+-------------------------------------+--------+---------+--------+
| phase margin, range B (deg)         | 53.8   | 50.4    | 59.2   |
+-------------------------------------+--------+---------+--------+
| unity gain at the worst point (MHz) | 20.8   | 24.0    | 17.0   |
+-------------------------------------+--------+---------+--------+
| highest unity gain (MHz)            | 32.8   | 37.0    | 26.5   |
+-------------------------------------+--------+---------+--------+
| closed-loop peaking (dB)            | 1.54   | 2.08    | 0.77   |
+-------------------------------------+--------+---------+--------+

The margin is least when cold, where the master's transconductance is
highest. On the design before the level regulators, the worst of the seven
crossings (``make crossings``, crossed corners note) was 50.6 degrees at ss
with 1.32 V and -20 C; the crossed corners note gives the present figures. Two scratch runs
of an earlier form of the bench, with the same pin loads but one ngspice run
for each and 40 points a decade, gave 53.0 degrees at ff with 1.32 V and -20 C and 51.7 at tt with -20 C,
both in range B. The loop meets the row's 45 degrees everywhere with 5
degrees to spare, so it was not damped further.

A scratch transient of the unbroken bias at ss with 1.32 V and -20 C
stepped IREF by 1 % and read vbm. It overshot by 12 % in range A and 23 %
in range B with 1.5 pF on the pin, and by 0 % and 7 % with 0.1 pF, which
agrees with the margins above for a loop of two poles.

The level regulators
====================

VSWH and VLH are regulated (level regulators note), each a loop from a
replica through a PMOS-input amplifier and a PMOS pass device to the rail,
and back through the replica's switches, whose gates are the rail. The
replica switches are 16 separate devices, so the bench cuts each loop at
its amplifier's input gate (XA1 for VSWH, XB1 for VLH), the node csr or pr
being the driving side, and measures each the same way in both ranges.
Neither loop passes the IREF pin, so each takes only the pin's two ends,
0.1 and 2 pF; their figures are the same at both.

Each rail is a high-impedance node with 340 pF on it, so the pass device's
gate and the rail would be two low poles. A Miller capacitor of 30 pF from
the gate to the rail splits them. Where the supply is too low for VSWH's
level, at ss with 1.08 V and 85 C, the amplifier saturates; at ss_cold the
pass device nears triode and the loop gain falls to about 20 dB in range A.
A loop whose gain stays under one at every frequency is reported as
saturated, with its margin read as 180 degrees.
The table below gives the regulators' figures from CI's run of the tree of
commit 90cdde5, with the amplifiers of the level regulators note.

+--------------------------------------+--------+---------+--------+
| Figure                               | tt     | ss_cold | ff_hot |
+======================================+========+=========+========+
| VSWH loop, worst margin (deg)        | 51.6   | 68.6    | 49.3   |
+--------------------------------------+--------+---------+--------+
| VSWH loop, highest unity gain (MHz)  | 1.44   | 0.96    | 1.43   |
+--------------------------------------+--------+---------+--------+
| VLH loop, worst margin (deg)         | 51.2   | 53.1    | 50.0   |
+--------------------------------------+--------+---------+--------+
| VLH loop, highest unity gain (MHz)   | 1.17   | 1.18    | 1.13   |
+--------------------------------------+--------+---------+--------+

Range B is the worse in each, where the VBN-fed loads halve and the rail's
pole moves in. The rows ``vswh_stability`` and ``vlh_stability`` hold 45
degrees at every corner, and the planted fault ``vswh_miller_missing``
leaves -21, -9 and -22 degrees at tt, ss_cold and ff_hot in the same run.
