===============================================
Note: the coarse ramp bent on the cascode gates
===============================================

Cause
=====

The ``func`` bench read a ramp error of 0.64 LSB at tt, while the DC
differential INL is 0.015 LSB. The error is a smooth curve over the 32 samples,
-0.39 LSB at the fifth sample and +0.64 LSB at the 22nd, and it read 0.69 LSB
with the samples taken 1 ns instead of 50 ps before the latch edge. A node
slower than a period moves during the ramp.

The cascode gate rail VBC is that node. Every common-source node follows the
output that its cell steers to, through the short switch, and jumps by about
20 mV when an MSB cell moves from OUTN to OUTP early in the ramp. The cascode
gate overlap of the whole array couples these moves into VBC, and VBC is held
only by the diode XNC over the 26 um resistor XRC, which takes tens of ns to
pull it back. The cascode sources follow VBC, so every source drain moves and
every cell current moves with it through the source's output resistance. VBN
follows in turn through the source drain overlap. In a DC sweep none of this
happens, because no gate current flows.

The rails and common-source nodes were saved over the ramp in a copy of the
``func`` deck at tt, on the schematic. The table below gives the excursion of
each rail against its value at the first sample.

=============  ====================  =====================================
Rail           Excursion             Shape
=============  ====================  =====================================
VBC            +2.95 mV, -3.49 mV    rises to the ninth sample, then falls
VBN            +59 uV, -59 uV        same shape as VBC
VBP            -52 uV                falls to mid-ramp, then back
VSWL           +1.8 mV               monotonic
VLL            +0.43 mV              monotonic
VLH            -0.39 mV              monotonic
IREF           under 8 uV
=============  ====================  =====================================

A fit of the sample errors to a gain that follows each rail, weighted by the
distance of the code from mid-scale, leaves 0.029 LSB for VBC and 0.024 LSB
for VBN, and 0.55 LSB or more for VSWL, VLL and VLH. The sample at code 0
equals the operating point within 2 uV, so the start of the run does not
enter.

Fix
===

VBC needs decoupling to VSS, like the level rails. The test in the table
below was run on copies of the ``func`` deck at tt, on the schematic. The held
VBC is an ideal 1 nF capacitor, a diagnosis only. The proposed fix is an NMOS
capacitor of ten 20u/20u devices (about 33 pF) from VBC to VSS in the bias,
placed as XCL is for VSWL.

=====================================  ============  ====================
Run (func, tt, schematic)              ramp_err_lsb  VBC, peak to peak
=====================================  ============  ====================
bias as in this tree                   0.6431        6.4 mV
VBC held by an ideal 1 nF              0.0441        0.013 mV
33 pF NMOS capacitor on VBC            0.0679        0.25 mV
=====================================  ============  ====================

With VBC held, VBN moves by less than 12 uV. The capacitor's gate leakage
lowers VBC by 0.64 mV at tt.

The capacitor was then tried at every corner with ``signoff sim
signoff/maelin.toml func`` on the decks as generated now (see Run time below),
on the schematic. The table below gives ramp_err_lsb with and without it.

=========  ===============  ===================
Corner     Bias as in tree  33 pF on VBC
=========  ===============  ===================
tt         0.6427           0.0680
ss_cold    0.6881           0.1010
ff_hot     0.8380           0.1414
=========  ===============  ===================

The capacitor also moves the full-scale settling time of the ``settle``
bench, as the table below gives (``signoff sim``, schematic). The tt figure
without it is from a run on this tree, the other two from the last CI run.

=========  ===============  ============
Corner     Bias as in tree  33 pF on VBC
=========  ===============  ============
tt         0.749 ns         0.806 ns
ss_cold    1.18 ns          0.822 ns
ff_hot     0.90 ns          0.831 ns
=========  ===============  ============

The bias in this tree does not carry the capacitor yet, so ``func`` and
``settle`` still read the figures without it.

Run time
========

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE
device is present, and the d_cosim logic is one. The decks of ``func`` and
``typ`` set it back with ``set xtrtol=7``. They and the ``sine`` deck, which
has no XSPICE device, take ``reltol=1e-3`` and KLU, and save only the vectors
that their figures read. The table below gives the CPU time of each setting on
a copy of the ``func`` deck at tt, on the schematic, on a machine with a load
average near 10 on 8 cores.

=========================================  ===========  ========  ============
Setting (func, tt, schematic)              Time points  CPU time  ramp_err_lsb
=========================================  ===========  ========  ============
reltol 1e-4, trtol 1, sparse, all nodes    12,899       17.3 min  0.6431
the same with xtrtol 7, three vectors      7,221        12.2 min  0.6431
xtrtol 7 and KLU                           7,221        10.0 min  0.6431
xtrtol 7 and reltol 1e-3, sparse           3,908        5.8 min   0.6427
=========================================  ===========  ========  ============

With the decks as generated now, ``signoff sim signoff/maelin.toml func`` on
two cores of the same machine gave the figures in the table below, against
0.64, 0.69 and 0.84 LSB in the last CI run.

=========  ===========  ============  ===========
Corner     Time points  ramp_err_lsb  Wall time
=========  ===========  ============  ===========
tt         3,907        0.6427        5.4 min
ss_cold    3,689        0.6881        5.4 min
ff_hot     4,006        0.8380        5.6 min
=========  ===========  ============  ===========

The other two transient benches ran at tt on the same machine at the same
time, with ``signoff sim``. The table below sets their figures against those
of the last CI run of ``signoff run`` on this configuration, on the schematic.

=======  ============  ======  ======  =========
Bench    Figure        CI      Now     Wall time
=======  ============  ======  ======  =========
typ      ramp_err_lsb  0.23    0.2331  19.7 min
sine     power_mw      13.33   13.33   13.9 min
=======  ============  ======  ======  =========

The sine swing read 0.7192 V.
