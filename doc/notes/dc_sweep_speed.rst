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
sweeps run with ``rshunt=1e9``. In the clean-clone CI run a sweep with
linearization on took 5.4 to 14.5 minutes of one core (``mc``), and the
``inl`` bench's two sweeps took 11 minutes at tt, 48 at ss_cold and 58 at
ff_hot, where the sweep with linearization off, whose lin nodes are left
without current, is the slow one. The 3-minute budget of one sweep is not
met.

The shunt and the new latch were checked against the first cut's setting
(clocked-inverter latch, ``rshunt=1e12``) on the first cut's cells, each a
whole 1,024-code sweep with linearization on and then off:

+---------+---------------------------+---------------------------+
| Corner  | INL on, LSB (first/new)   | INL off, LSB (first/new)  |
+=========+===========================+===========================+
| tt      | 0.10797 / 0.10783         | 0.14959 / 0.14965         |
+---------+---------------------------+---------------------------+
| ss_cold | 0.20286 / 0.19814         | 0.22131 / 0.21943         |
+---------+---------------------------+---------------------------+
| ff_hot  | 0.16629 / 0.16611         | not run with the new      |
|         |                           | setting                   |
+---------+---------------------------+---------------------------+

At ss_cold the new setting moves the INL with linearization on by 0.0047 LSB, over
the 0.002 LSB allowed for a change of solver setting, so that corner's
figures carry this uncertainty. A run with the new latch and the old shunt at
ss_cold, which would tell the two apart, was not finished.

Solver options tried since
==========================

Three option sets were tried on a 256-code window of the sweep with
linearization on at tt (codes 0 to 255 in the sweep order, one run each, on
a machine shared with other simulations). The reference is the setting of
the ``inl`` and ``mc`` benches.

+-----------------------------------------+------------+----------------------------+
| Options added to the benches' setting   | Iterations | Largest change of an       |
|                                         |            | output (LSB)               |
+=========================================+============+============================+
| none (reference)                        | 8,830      |                            |
+-----------------------------------------+------------+----------------------------+
| ``itl2=400``                            | 21,260     | not compared               |
+-----------------------------------------+------------+----------------------------+
| ``noopiter``                            | 8,416      | 0                          |
+-----------------------------------------+------------+----------------------------+
| ``noopiter itl2=25``                    | 7,531      | 0.00012                    |
+-----------------------------------------+------------+----------------------------+

A larger iteration limit for each step makes it worse, so the steps that fail
do not converge slowly but not at all, and ngspice then starts again from
its junction guess before it steps gmin. Skipping that restart and giving
up sooner saves 15 % at best, which leaves about 29 iterations a code, or
near 6.5 minutes for a sweep at 13 ms an iteration, against 3 minutes. The
benches keep their setting, because the saving does not reach the budget and
a change of setting must first be compared over whole sweeps at every corner.
The budget of 3 minutes a sweep stays unmet after the latch and shunt above
and these three option sets, and it is listed as pending.

Shunt on the final cells
========================

The comparison was repeated at ss_cold on the final cells with the array
extracted, whole sweeps with linearization on and then off. The ``inl``
bench of the clean-clone CI run of commit 620217f used ``rshunt=1e9``, and
the same deck with ``rshunt=1e12`` was run once with ``signoff sim`` on a
copy of the deck. The table below gives both.

+--------------------------+---------------+---------------+------------+
| Figure                   | rshunt=1e9    | rshunt=1e12   | Difference |
+==========================+===============+===============+============+
| INL, linearization on    | 0.0240 LSB    | 0.0258 LSB    | 0.0018 LSB |
+--------------------------+---------------+---------------+------------+
| INL, linearization off   | 0.2777 LSB    | 0.2827 LSB    | 0.0050 LSB |
+--------------------------+---------------+---------------+------------+
| inl_se_ratio             | 11.59         | 10.96         |            |
+--------------------------+---------------+---------------+------------+

The sweep with linearization off moves by 0.0050 LSB, over the 0.002 LSB
allowed for a change of solver setting, so the shunt is not shown harmless
at ss_cold and stays listed as pending. The ratio row is met either way. The
sweeps with ``rshunt=1e12`` took about 70 minutes of one core with
linearization on and about an hour more with it off, on a machine shared with
a CI run.
