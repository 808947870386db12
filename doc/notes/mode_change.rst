===================================
Note: mode changes and power-up
===================================

1. Power-up
===========

The ``powerup`` bench ramps VDDA from zero in 1 us with the drivers at code
512 and their latch clock held, and IREF from a 1:1 PMOS mirror of a
100 uA sink on the same supply. Four operating points before the transient
give the final level of each mode, so a trace that does not settle in its
25 us window prints the window's length. A run with a largest step of 25 ns
against the bench's 100 ns moved no time by more than 0.016 us at tt.

The full scale overshoots to 1.6 to 1.8 times its final value, 15.7 mA at
2.5 us at tt, and then falls monotonically. VBC comes from VBP, which
follows VBN, so it rises 1.5 to 2 us late. Until then the master can't sink
IREF, IREF follows VDDA to about 1.1 V, vbm runs to 0.53 V against its
final 0.31 V, and VBN charges high through XRF. VBN then overshoots by
17 %, VBC by 25 % and VLH by 16 %. VLL is pulled up towards the supply by
its PMOS decoupling during the ramp and then falls, which makes it the
slowest rail (9.4 us at tt, 9.6 us at ss_cold). With an extreme code the
overshoot puts up to 15.7 mA into one output, a 0.78 V drop on 50 ohm.

2. Mode changes
===============

Every tail is set by XRF into the 300 pF of array gates, about 1.5 us.
The bench's figures at the three corners (``signoff sim
signoff/maelin.toml powerup`` on commit 9e99fe7, transistor level with the
array extracted) are given in the table below. A kick moves the wrong way,
past the old level, and an overshoot goes past the new one, both in LSB of
the range in force after the change.

+--------------------------+--------+--------------------------+--------------------------+--------------------------+
| Change                   | Limit  | tt                       | ss_cold                  | ff_hot                   |
+==========================+========+==========================+==========================+==========================+
| range A to B, time (us)  | 20 max | 9.0, kick 23 LSB, 0.3 us | 9.3, kick 25 LSB, 0.3 us | 9.2, kick 22 LSB, 0.3 us |
+--------------------------+--------+--------------------------+--------------------------+--------------------------+
| range B to A, time (us)  | 20 max | 10.1                     | 10.6                     | 9.4                      |
+--------------------------+--------+--------------------------+--------------------------+--------------------------+
| LIN_EN off, time (us)    | 20 max | 2.8, overshoot 6 LSB     | 3.4, overshoot 9 LSB     | 2.2, overshoot 5 LSB     |
+--------------------------+--------+--------------------------+--------------------------+--------------------------+
| LIN_EN on, time (us)     | 20 max | 8.1, kick 67 LSB, 1.6 us | 8.7, kick 89 LSB, 2.0 us | 7.4, kick 44 LSB, 1.2 us |
+--------------------------+--------+--------------------------+--------------------------+--------------------------+

The kick to range B comes from the replica branch XNPB, which doubles the
replica current at once while VBN still holds the range A level, so VBC
jumps from 0.68 to 0.87 V and VLL from 0.21 to 0.36 V. When LIN_EN rises,
VBL's gates take their charge from VBN, which dips by about 11 mV, and the
full scale falls below its lin-off level for 1.2 to 2 us.

Note that the full scale is I(OUTP) + I(OUTN). The differential output
carries its change scaled by (code - 511.5)/511.5, so at mid-scale it stays
within 1 LSB, and at a full-scale code LIN_EN rising gives an error near
30 LSB at tt. RANGE_A and LIN_EN are therefore changed while the line is
idle at mid-scale, and the output is used again 11 us later.

3. Whole DAC playing a tone
===========================

``make mode-tone`` runs the whole DAC with its decoder in d_cosim at
400 MS/s and tt. It plays a 75 MHz tone (3 cycles in 16 conversions,
-0.5 dBFS) in range B for 80 conversions, and RANGE_A rises before 640
more (1.58 us). Range B to A is the slowest change of section 2. The d_cosim
logic allows no operating point in the same run, so the tone's final
amplitude is taken from the ``fullscale`` bench at tt, which the target runs
first. One run at tt on the circuit of commit 9e99fe7 took 54.5
core-minutes for the tone deck and gave these figures (transistor level,
array extracted):

+------------------------------------------------+--------+
| Figure                                         | Value  |
+================================================+========+
| tone amplitude in range B (mV)                 | 189.96 |
+------------------------------------------------+--------+
| its spread over the blocks before the change   | 0.041  |
| (LSB)                                          |        |
+------------------------------------------------+--------+
| step in the first 40 ns (% of the change)      | 0.19   |
+------------------------------------------------+--------+
| overshoot (LSB)                                | 0      |
+------------------------------------------------+--------+
| progress at 1 us (% of the change)             | 30.8   |
+------------------------------------------------+--------+
| progress at 1.58 us (% of the change)          | 49.4   |
+------------------------------------------------+--------+

The tone's amplitude follows the ``powerup`` bench's full-scale recovery
within 0.2 % of the change all the way, where that bench reaches 30.7 % at
1 us and 49.4 % at 1.58 us, and VBN agrees within 0.03 mV. There is no step
and no glitch at the sample instants, so the block bench's 10.1 us holds
for the whole DAC. A fitted exponential (2.06 us from 0.5 us on) gives
11.5 us to 1 LSB, which is an upper bound, because the local time constant
is still falling at the end of the run.

4. With the level regulators
============================

The figures above are of the design before VSWH and VLH were regulated and
the lin units moved into the MSB cells (stack headroom note). On this design
the CI run of commit 6ce2d13 (``powerup`` at each corner, transistor level
with the array extracted) reads the times below, all within 20 us. The
slowest rail is VSWL at tt and ss_cold, which hangs under VSWH and so waits
for its regulator, and VLL at ff_hot.

+--------------------------------+--------+---------+--------+
| Time (us)                      | tt     | ss_cold | ff_hot |
+================================+========+=========+========+
| slowest bias rail to 1 %       | 6.3    | 9.0     | 2.5    |
+--------------------------------+--------+---------+--------+
| full scale after power-up      | 12.5   | 14.2    | 8.4    |
+--------------------------------+--------+---------+--------+
| RANGE_A change, worse way      | 11.4   | 12.0    | 11.1   |
+--------------------------------+--------+---------+--------+
| LIN_EN change, worse way       | 7.8    | 8.7     | 6.6    |
+--------------------------------+--------+---------+--------+

The full scale now overshoots by 30 %, 39 % and 3 % during power-up at tt,
ss_cold and ff_hot, against 1.6 to 1.8 times before. The change to range B
still kicks the wrong way by 20 to 23 LSB for under 0.2 us. LIN_EN rising no
longer kicks (2 LSB at most), and LIN_EN falling overshoots by 26 to 41 LSB.
The rule of section 2 stands: a mode pin is changed only while the line
idles at mid-scale.

On the design with the level regulators redone (level regulators note),
CI's run of the tree of commit 90cdde5 reads the slowest rail at 6.9, 7.8
and 7.2 us, the full scale after power-up at 13.8, 14.7 and 13.4 us, a
RANGE_A change at 12.2, 12.8 and 11.8 us and a LIN_EN change at 3.4, 4.3
and 2.3 us at tt, ss_cold and ff_hot. The full scale no longer overshoots
during power-up. A change to range B kicks the wrong way by 89 to 99 LSB
for about 0.27 us, four times as far as before; this is not traced, and
the lead is the VBC diodes' 16-times mirror of VBP, whose current the range
switch steps. LIN_EN changes overshoot by 3 to 8 LSB, since VLH and VLL now
keep their levels with linearization off.
