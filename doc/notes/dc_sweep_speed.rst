===========================================
Note: DC sweep through the drivers was slow
===========================================

Cause
=====

A whole-DAC DC sweep steps the 1,024 codes in an order that flips one
driver line a step. In the landed design a sweep with linearization on took
23,840 Newton iterations at tt, 107,189 at ss_cold and 113,387 at ff_hot,
and fell back to gmin stepping, which clears the solution and starts again
from zero, 44, 162 and 443 times. One iteration costs about 9 ms of one core
on a quiet machine, 93 % of it in loading the PSP devices, whose compiled
model has no voltage limiting. The iteration counts in this note come from
whole sweeps in four pieces of 256 steps, run side by side as the ``inl``
bench runs them; each piece begins with an operating point from zero, which
ngspice also reports as a fallback, so four fallbacks are the floor.

Three causes were found:

- **VLL could not sink.** VLL came from an NMOS follower over a fixed
  0.6 mA sink. While Newton passes through a flip of a lin driver, its
  pull-down throws current into VLL, the follower turns off, and VLL is held
  only by the sink's output resistance. Every thermometer flip fell back. In
  transient the same rail takes the lin gates' charge, which only the fixed
  sink removed: 40 ns after a 2 pC step into VLL at tt the rail was still
  2.8 mV high.
- **The kit buffers of the DC drive.** The 36 driver inputs were driven by
  kit buffers, whose two regenerating stages overshoot under Newton's
  unclipped steps. They caused the falls of binary bits 3 and 4 that fell
  back at tt, and nearly all of the 443 fallbacks at ff_hot.
- **Falls of the binary lines at -20 C.** At ss_cold the falls of the binary
  lines in the upper half of the codes fall back, 5 to 9 in every 32 steps
  from step 352 on. A census of steps 576 to 607 at ss_cold, each step run as
  a two-point sweep less a one-point sweep, found 10 iterations for every
  rise and 24 to 437 for the falls. The cause is not found. Scratch copies
  of that window gave:

  +---------------------------------------------------+------------+-----------+
  | Window of 32 steps at ss_cold, linearization off  | Iterations | Fallbacks |
  +===================================================+============+===========+
  | design as fixed below                             | 4,272      | 10        |
  +---------------------------------------------------+------------+-----------+
  | the same at 27 C                                  | 2,170      | 4         |
  +---------------------------------------------------+------------+-----------+
  | the same at 1.2 V                                 | 7,366      | 16        |
  +---------------------------------------------------+------------+-----------+
  | VSWL from an ideal buffer of its own diode        | 2,775      | 6         |
  +---------------------------------------------------+------------+-----------+
  | VLH from an ideal buffer of ``vlh_x``             | 4,111      | 10        |
  +---------------------------------------------------+------------+-----------+
  | NMOS beside each PMOS pull-down of the switch     | 4,804      | 9         |
  | gates                                             |            |           |
  +---------------------------------------------------+------------+-----------+

  The count includes the window's own operating point. VSWL is a PMOS diode
  over a fixed sink, so it has the weakness that VLL had, and an ideal VSWL
  removes about half of these fallbacks. A higher supply, which strengthens
  the pull-downs, makes it worse, and an NMOS pull-down beside each PMOS one
  does not help, so the weak end of the PMOS pull-down is not the cause.

Fix
===

The DC benches drive each driver input through 1 kOhm from the code source
instead of a kit buffer (``scripts/gen_benches.py``). No DC current flows
into a driver input, so the drive is the same circuit; the transient
benches keep their kit buffers. VLL takes its spare current from a
mirrored shunt: the follower's drain and a diode share a fixed 0.79 mA from
the replica current, charge on VLL starves the follower, and a shunt three
times the diode sinks the difference (``cells/bias.spice``). Its loop gain
is the mirror's, so the 330 pF on VLL sets a single pole. ``vll_x`` was
raised so that VLL stays at its 0.21 V. A block bench of the bias alone,
with the loop broken by an ideal voltage source at the shunt's gate, gave:

+-----------------+----------+----------+-----------+-----------+-------------+-------------+
| Point           | VLL, V   | VLL, V   | Loop gain | Unity     | Phase       | Follower's  |
|                 | (landed) | (fixed)  | at DC, dB | gain, MHz | margin, deg | drain       |
|                 |          |          |           |           |             | margin, V   |
+=================+==========+==========+===========+===========+=============+=============+
| tt              | 0.212    | 0.210    | 5.9       | 3.1       | 123         | 0.103       |
+-----------------+----------+----------+-----------+-----------+-------------+-------------+
| ss_cold         | 0.201    | 0.209    | 7.1       | 3.9       | 119         | 0.166       |
+-----------------+----------+----------+-----------+-----------+-------------+-------------+
| ff_hot          | 0.219    | 0.207    | 3.5       | 1.8       | 134         | 0.049       |
+-----------------+----------+----------+-----------+-----------+-------------+-------------+
| ss, 1.08 V, 85 C| 0.210    | 0.219    | 4.6       | 2.2       | 129         | 0.115       |
+-----------------+----------+----------+-----------+-----------+-------------+-------------+
| ff, 1.08 V, 85 C| 0.196    | 0.196    | 3.0       | 1.6       | 137         | 0.057       |
+-----------------+----------+----------+-----------+-----------+-------------+-------------+

VLL now sits 1 to 9 mV above its replica node ``vll_x`` instead of 11 to
39 mV, because the follower's drain is near its replica's drain voltage
rather than at VDDA. 40 ns after a 2 pC step into VLL it is 0.8 to 1.4 mV
high, against 2.7 to 3.1 mV with the landed follower. The shunt runs in
triode on the 0.21 V rail, which lowers the loop gain and not its sinking:
with the follower cut off the diode takes the whole 0.79 mA and the shunt,
three times its width, sinks more than that. The bias loop bench that the
locked row ``bias_stability`` asks for does not cover this loop yet.

Three attempts, each a whole sweep (iterations, fallbacks):

+-----------------------------------------+---------------+---------------+---------------+
| Sweep                                   | tt            | ss_cold       | ff_hot        |
+=========================================+===============+===============+===============+
| landed, linearization on                | 23,840, 44    | 107,189, 162  | 113,387, 443  |
+-----------------------------------------+---------------+---------------+---------------+
| landed, linearization off               | 29,335, 42    | 93,236, 168   | 116,748, 431  |
+-----------------------------------------+---------------+---------------+---------------+
| 1. resistor drive, on                   | 16,833, 32    | 70,835, 119   | 10,624, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 1. resistor drive, off                  | 22,148, 32    | 59,291, 121   | 10,737, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 2. resistor drive, VLL from an ideal    |               | 64,220, 105   | 10,618, 4     |
| buffer of ``vll_x`` (scratch), on       |               |               |               |
+-----------------------------------------+---------------+---------------+---------------+
| 3. resistor drive and the VLL shunt, on | 11,341, 4     | 78,590, 133   | 10,725, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 3. resistor drive and the VLL shunt,    | 12,108, 4     | 53,364, 99    | 10,842, 4     |
| off                                     |               |               |               |
+-----------------------------------------+---------------+---------------+---------------+
| 3. the same with VLL at 0.19 V, on      | 11,337, 4     | 67,831, 113   | 10,713, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 3. the same with VLL at 0.19 V and      | 11,365, 4     | 64,447, 109   |               |
| ``rshunt=1e12``, on                     |               |               |               |
+-----------------------------------------+---------------+---------------+---------------+

At tt and ff_hot the sweeps no longer fall back, and the sweep with
linearization off costs as much as the one with it on. With linearization
off the lin cells' source nodes still carry no current and sit where
leakage leaves them. They no longer cost iterations, so no level was added
for them: one would need a device in each lin cell of the drawn array,
which the cell work on the lin cell's levels and matching will redraw. At ss_cold the falls
of the binary lines remain, and their count moves by tens with small changes
of the circuit. The shunt no longer buys speed: with ``rshunt=1e12`` the
sweeps cost the same, but the benches keep ``1e9``, because a change of
shunt moves the ss_cold outputs by up to 0.005 LSB (see below). One sweep
takes about 1.6 minutes of one core at tt and ff_hot and about 10 at
ss_cold, against the 3-minute budget.

Shown harmless
==============

Each change was compared with a reference run of the landed setting, both
as whole sweeps in four pieces at every corner with linearization on and
off, on the tt, ss_cold and ff_hot netlists of this tree (array extracted).
The resistor drive alone, against the landed drive:

+---------+-------------------------+-------------------------+------------------------+
| Corner  | Largest change of an    | INL on, LSB             | INL off, LSB           |
|         | output, on / off (LSB)  | (landed / new)          | (landed / new)         |
+=========+=========================+=========================+========================+
| tt      | 0.00017 / 0.00014       | 0.01376 / 0.01379       | 0.16246 / 0.16246      |
+---------+-------------------------+-------------------------+------------------------+
| ss_cold | 0.00476 / 0.00011       | 0.02397 / 0.02384       | 0.27771 / 0.27771      |
+---------+-------------------------+-------------------------+------------------------+
| ff_hot  | 0.00025 / 0.00030       | 0.13519 / 0.13524       | 0.21883 / 0.21883      |
+---------+-------------------------+-------------------------+------------------------+

At ss_cold with linearization on, four of the 2,048 outputs moved by more
than 0.002 LSB (OUTP at codes 228 and 816, OUTN at 496 and 448, 0.0022 to
0.0048 LSB) and every other one by less than 0.0005 LSB. Those four codes
were solved alone at ``reltol=1e-6``, with either drive: the tight
solutions agree with the landed sweep within 0.00003 LSB under both drives,
and differ from the new sweep by the same 0.0022 to 0.0048 LSB. The drive
changes nothing, and the new sweep, which reaches those codes in fewer
iterations, stops inside the solver's tolerance a few microvolts from the
solution there. This exceeds the 0.002 LSB allowed for a change of setting
at four outputs, and is recorded as such.

The VLL shunt is a circuit repair and moves the outputs through VBN. The
landed fixed sink hung 76 gates of 40 um2 on VBN, whose leakage flows
through the 5 kOhm filter resistor XRF; without them the drop across XRF
falls from 9.0 to 4.8 uV at tt and from 36.7 to 21.3 uV at ff_hot (bias
block alone). The full scale rises by 0.0075 % at tt (8.0015 to
8.0021 mA), 0.005 % at ss_cold and 0.021 % at ff_hot (8.0371 to
8.0388 mA), which is the largest change of an output, 0.086, 0.056 and
0.217 LSB at the top code. The same rise was seen with VLL at 0.19 V, so it
does not come from the lin switches' off level. The INL hardly moves:

+---------+-------------------------+-------------------------+
| Corner  | INL on, LSB             | INL off, LSB            |
|         | (landed / fixed)        | (landed / fixed)        |
+=========+=========================+=========================+
| tt      | 0.01376 / 0.01385       | 0.16246 / 0.16254       |
+---------+-------------------------+-------------------------+
| ss_cold | 0.02397 / 0.02386       | 0.27771 / 0.27777       |
+---------+-------------------------+-------------------------+
| ff_hot  | 0.13519 / 0.13530       | 0.21883 / 0.21897       |
+---------+-------------------------+-------------------------+

In transient the shunt was run through ``settle`` and ``func`` at each
corner (``signoff sim``, array extracted), beside the landed tree:

+---------+--------------------------+--------------------------+
| Corner  | settle_ns                | func ramp_err_lsb        |
|         | (landed / fixed)         | (landed / fixed)         |
+=========+==========================+==========================+
| tt      | 1.568 / 1.571            | 0.049 / 0.054            |
+---------+--------------------------+--------------------------+
| ss_cold | 1.679 / 1.646            | 0.115 / 0.124            |
+---------+--------------------------+--------------------------+
| ff_hot  | 1.437 / 1.455            | 0.148 / 0.153            |
+---------+--------------------------+--------------------------+

With VLL at 0.19 V the settling at tt was 1.597 ns, so the lower off level
slowed it, and VLL stays at 0.21 V. The ramp error rises by 0.005 to
0.009 LSB at every corner with VLL at either level, which was not traced;
its limit is 1 LSB.

The shunt
=========

The DC sweeps run with ``rshunt=1e9``. On the final cells at ss_cold with
the array extracted, against ``rshunt=1e12``, the landed design read
0.0240 against 0.0258 LSB with linearization on and 0.2777 against
0.2827 LSB off, so the shunt moves the sweep with linearization off by
0.0050 LSB, over the 0.002 LSB allowed for a change of solver setting. The
shunt also lowers the full scale by 0.26 %, because the shunts on the
devices' internal gate nodes draw about 44 nA from VBN through the bias
filter resistor, so ``fullscale`` and ``budget`` keep ``rshunt=1e12``.

Earlier changes
===============

The driver latch takes its input through a transmission gate, so no node
lies between two series devices (a clocked inverter latch took 30 to 40
iterations a flip in a small deck, the gate 13). Solver options
(``itl2=400``, ``noopiter``, ``noopiter itl2=25``, fixed gmin schedules)
saved at most 15 % or made it worse, and are not used. The ``inl`` bench
runs its two sweeps side by side in four pieces each, which gave the same
outputs as one serial sweep to the ten digits written at tt and ss_cold and
within 0.00003 LSB at ff_hot.
