===========================================
Note: DC sweep through the drivers was slow
===========================================

Cause
=====

The first driver latch shared one clocked tail and one clocked head between
its two sides. In the DC benches every code step flips a chain of kit buffer,
latch and output stage in front of the array, and with this latch ngspice fell
back to gmin stepping on almost every step: 2.4 s a code, about 80 minutes for
the two sweeps of the ``inl`` bench. Finer steps made it worse, because each
one then crossed the steep part of the chain on its own.

Fix
===

The driver latch became a clocked-inverter latch with a clocked keeper, 16
devices in ``drv`` and 20 in ``drv_msb``, and the DC sweep runs the binary
bits in reflected Gray order inside each MSB segment, so every step flips one
driver (``meas.codes.sweep_codes``, ``benches/dc_drive.inc``). A 32-code probe
went from 78 s to 32 s. The sweep still takes about 80 Newton iterations a
step, most of it in loading the 1,600 PSP devices, so a 1,024-code sweep took
22 to 31 minutes of one core in the CI run, on KLU (see the KLU note).
