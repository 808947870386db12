===========================================
Note: DC sweep through the drivers was slow
===========================================

Cause
=====

A 1,024-code DC sweep of the whole DAC took 22 to 31 minutes of one core, so
the sweep with linearization off and the 20 mismatch seeds could not run in
CI. A 32-code window at tt took 7,451 Newton iterations, and ngspice fell
back to dynamic gmin stepping at most code steps. A solved step costs about
12 ms a Newton iteration, almost all of it in loading the 1,400 PSP devices.

Small decks of one kit buffer and one driver, swept through 63 flips of the
driver input, showed where the iterations go:

+------------------------------------------------+-------------------------+
| Deck                                           | Iterations a flip       |
+================================================+=========================+
| one inverter                                   | 10                      |
+------------------------------------------------+-------------------------+
| four inverters in a chain                      | 14                      |
+------------------------------------------------+-------------------------+
| kit buffer and first-cut driver (clocked       | 30 to 40                |
| inverter latch)                                |                         |
+------------------------------------------------+-------------------------+
| kit buffer and driver with a transmission-gate | 13                      |
| latch                                          |                         |
+------------------------------------------------+-------------------------+

The clocked inverter's inner nodes sit between two devices, one of which is
always off in the transparent state, and settle by subthreshold current.
Solver tolerances made no difference to these counts. In the whole DAC the
array adds its own cost: with ideal drives the switch pairs took about 15
iterations a flip and, at a few code steps in every 64, failed to converge
within the iteration limit, and the gmin stepping that follows costs 300 to
400 iterations.

Fix
===

The driver latch takes its input through a transmission gate and holds it
with a second one, so no node lies between two series devices, and the DC
sweeps run with ``rshunt=1e9``. The bench times that CI prints give the
sweep times. With linearization on and off at tt, on a machine shared with
other simulations, the sweep took 10 and 12 minutes against about 60 with the
first-cut driver and shunt. The 3-minute budget of one sweep is not met, and
the sweep stays near 30 iterations a code step, most of them in gmin stepping
after the array's failed steps.

The shunt and the new latch were checked against the first cut's setting
(clocked-inverter latch, ``rshunt=1e12``) on the first cut's cells, each a
whole 1,024-code sweep with linearization on and then off:

+---------+---------------------------+---------------------------+
| Corner  | INL on, LSB (first/new)   | INL off, LSB (first/new)  |
+=========+===========================+===========================+
| tt      | 0.10797 / 0.10783         | 0.14959 / 0.14965         |
+---------+---------------------------+---------------------------+
