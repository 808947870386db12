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

The inl bench in pieces
=======================

Since the budget is not met, the ``inl`` bench runs its two sweeps side by
side, each in four pieces of 256 steps that start from their own operating
points (``benches/inl.py`` on ``meas/dcsweep.py``, which the model bench's
sweep uses too). This cuts the bench's wall time and leaves its core time
as it was. In the clean-clone CI run of commit b4aec9d the serial bench
took 13.1, 46.3 and 50.4 minutes at tt, ss_cold and ff_hot, and the runs
at ss_cold and ff_hot ended last, 2 and 6 minutes after every other bench
run of the rows.

The change of setting was compared at every corner against that CI run's
sweeps, each corner one ``signoff sim`` of the new bench on a quiet machine.
At tt and ss_cold every output voltage of both sweeps came out the same to
the ten digits written; at ff_hot the largest change was 0.00003 LSB. Every
printed figure is unchanged. The wall time includes the netlisting of
``signoff sim``, and the core time is the bench's own ``cpu_minutes``:

+---------+------------------------------+------------------------------+-------------------+------------------+
| Corner  | INL on, LSB (serial/pieces)  | INL off, LSB (serial/pieces) | Largest change of | Pieces: wall and |
|         |                              |                              | an output (LSB)   | core minutes     |
+=========+==============================+==============================+===================+==================+
| tt      | 0.01376 / 0.01376            | 0.16246 / 0.16246            | 0                 | 2.6 / 12.2       |
+---------+------------------------------+------------------------------+-------------------+------------------+
| ss_cold | 0.02397 / 0.02397            | 0.27771 / 0.27771            | 0                 | 8.2 / 38.0       |
+---------+------------------------------+------------------------------+-------------------+------------------+
| ff_hot  | 0.13519 / 0.13519            | 0.21883 / 0.21883            | 0.00003           | 6.1 / 38.9       |
+---------+------------------------------+------------------------------+-------------------+------------------+

In the clean-clone CI run of commit 8e01ee4, sharing the machine with the
other rows, the bench took 6.9, 21.4 and 19.0 minutes at tt, ss_cold and
ff_hot with the same figures, and the rows' part of ``signoff run`` fell
from 51 to 47 minutes: it now waits on the cores rather than on this bench.

Where the iterations go
=======================

To see which code steps cost the time, each step of the sweep was run on its
own: a sweep of two points from sweep index k, less a sweep of the one
point k, is the step's count of Newton iterations. The decks were the ``inl`` bench's
with linearization on and its setting (``gmin=1e-12 klu rshunt=1e9``), on
the model bench's tt header and netlist of this tree (cells at transistor
level, array extracted), one ngspice run a step, eight side by side. One
iteration costs 11.5 ms, 93 % of it in loading the devices: a 64-code
window took 2,124 iterations in 24.5 s, 22.9 s of them in the load. The
kit's PSP103 source calls no ``$limit``, so its compiled model has no
voltage limiting, and ngspice's OSDI load (read in its source) has no
bypass for a device whose terminals did not move: every device is evaluated
at every iteration, and a large Newton step is not clipped.

In the first 128 steps of the sweep order (one driver line flips at each
step) the counts are:

+---------------------------------------------+--------+-------------------+
| Step                                        | Steps  | Iterations a step |
+=============================================+========+===================+
| a binary line rises                         | 62     | 11                |
+---------------------------------------------+--------+-------------------+
| a binary line falls, bits 0 to 2            | 56     | 17                |
+---------------------------------------------+--------+-------------------+
| bit 3 or 4 falls                            | 6      | 17 (two), 152,    |
|                                             |        | 183 to 302 (three)|
+---------------------------------------------+--------+-------------------+
| a thermometer line rises                    | 4      | 183 to 296        |
+---------------------------------------------+--------+-------------------+

Eight steps, 6 % of them, took 1,734 of the 3,402 iterations: seven fell
back to dynamic gmin stepping, which clears the solution and starts again
from zero, and one took 152 iterations without falling back. The other 120
steps averaged 13.9 iterations. The same 128 steps swept downwards took
3,110 iterations, with all four thermometer lines (now falling) and the
falls of bits 3 and 4 again among the slow ones, so the order of the sweep
does not help. Without fallbacks a sweep would take about 1,024 x 14
iterations, 2.7 minutes at 11.5 ms; with them it takes about twice that at
tt, and more at ss_cold and ff_hot.

Small decks with the bias block found the cause of the thermometer steps.
Each deck flips its line ten times:

+------------------------------------------------------+-----------------+
| Deck (bias block in every one)                       | Fallbacks in 10 |
+======================================================+=================+
| MSB cell and lin cell, ideal gate drive              | 0 (16 a flip)   |
+------------------------------------------------------+-----------------+
| kit buffer, clock buffer, MSB driver, both cells     | 10              |
+------------------------------------------------------+-----------------+
| the same without the cells                           | 3               |
+------------------------------------------------------+-----------------+
| the same with VLH and VLL from ideal sources         | 0 (13.5 a flip) |
+------------------------------------------------------+-----------------+
| the same with only VLL ideal                         | 0               |
+------------------------------------------------------+-----------------+
| the same with only VLH ideal                         | 5               |
+------------------------------------------------------+-----------------+
| kit buffer, binary driver, binary cell of 8 or 16    | 0 (14 a flip)   |
| units                                                |                 |
+------------------------------------------------------+-----------------+

VLL comes from an NMOS follower (``XNFW``) over a fixed sink (``XNSW``),
so it can source current but sink only the sink's 0.6 mA. The likely path,
inferred from these decks and not traced iteration by iteration: while
Newton passes through the flip of a lin driver, whose nodes overshoot with
no limiting, the driver's pull-down throws current into VLL, the follower
turns off, VLL is left on the sink's output resistance alone and the next
step moves it far. The circuit itself does not need more: no DC current
flows into VLL, and its 330 pF of decoupling carries the charge of a
transition. With
VLL taken from an ideal buffer of the bias block's own replica node
(``vll_x``) in a copy of the netlist, the thermometer steps of the whole
DAC took 19 iterations instead of 183 to 296, and a 72-step window fell
from 1,964 to 1,726 iterations, while the falls of bits 3 and 4 still fell
back. Those need the whole DAC: a binary driver and cell alone do not fail,
and their cause was not found.

Fallbacks tried
===============

The fallback's own cost was tried on the eight slow steps of the window and
one ordinary one, with the census's method (sums of the nine steps):

+-------------------------------------------------+------------+
| Options added to the benches' setting           | Iterations |
+=================================================+============+
| none (reference)                                | 1,548      |
+-------------------------------------------------+------------+
| ``noopiter itl2=25``                            | 1,389      |
+-------------------------------------------------+------------+
| ``itl2=25``                                     | 1,596      |
+-------------------------------------------------+------------+
| ``gminsteps=4`` (a fixed gmin schedule)         | 18,589     |
+-------------------------------------------------+------------+
| ``gminsteps=6``                                 | 18,589     |
+-------------------------------------------------+------------+
| ``noopiter gminsteps=4 itl2=25``                | 18,084     |
+-------------------------------------------------+------------+

A fixed gmin schedule, which keeps the last iterate instead of clearing it,
is twelve times worse, and an earlier give-up saves 10 % of these steps at
most. No solver setting reaches the budget.

What would reach it
===================

Bench settings alone do not reach the budget. With no fallback at all a
sweep would take about 2.7 minutes at tt, inside the budget by a tenth, but
the fallbacks come from the circuit's solve path, and no setting tried
removes them. At ss_cold and ff_hot a sweep takes three to four times as
long as at tt (the ``inl`` bench times), which was not broken down by step.
Two changes could come nearer the budget, and neither is made:

- a VLL generator that sinks as well as sources (for example the bias
  block's ``vll_x`` node taken to VLL through a follower pair). By the
  window above it would remove the 31 thermometer fallbacks of a sweep,
  about 5,600 iterations or a fifth of a sweep at tt. It is a change of the
  bias block for the solver's sake, may move figures of the whole DAC, and
  wants the same
  design pass through the ``cells`` and ``fullscale`` benches at every
  corner and crossing as the cascode level of the crossed corners note;
- the cause of the fallbacks when bits 3 and 4 turn off, not found.

The budget therefore stays listed as unmet, with these six attempts: the
transmission-gate latch, the shunt, ``itl2=400``, ``noopiter``,
``noopiter itl2=25``, and the fallback schedules above.
