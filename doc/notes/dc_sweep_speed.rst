===========================================
Note: DC sweep through the drivers was slow
===========================================

Cause
=====

A whole-DAC DC sweep steps the 1,024 codes in an order that flips one
driver line a step. A Newton iteration costs about 9 ms of one core, most
of it in loading the PSP devices, whose compiled model has no voltage
limiting. A step that fails falls back to gmin stepping, which starts the
solution again from zero. Three causes made the sweeps slow:

- VLL came from an NMOS follower over a fixed sink, so it could only
  source. A lin driver's pull-down throws current into VLL while Newton
  passes through its flip, the follower turns off, and every thermometer
  flip fell back.
- The kit buffers that drove the 36 driver inputs overshoot under Newton's
  unclipped steps. They caused the fallbacks on falls of binary bits 3
  and 4, and nearly all of them at ff_hot.
- At ss_cold the falls of binary lines in the upper half of the codes
  still fall back, 5 to 9 in every 32 steps. VSWL, a PMOS diode over a
  fixed sink, has the weakness that VLL had, and an ideal VSWL in a scratch
  copy removed about half of them. The rest is not traced: the count falls
  at 27 C, rises at 1.2 V, and an NMOS beside each PMOS pull-down of the
  switch gates or an ideal VLH does not change it.

Fix
===

The DC benches drive each driver input through 1 kOhm from the code source
(``scripts/gen_benches.py``). No DC current flows into a driver input, so
this is the same circuit, and the transient benches keep their kit
buffers. VLL takes its spare current from a mirrored shunt: the follower's
drain and a diode share a fixed 0.79 mA, charge on VLL starves the
follower, and a shunt three times the diode's width sinks the difference
(``cells/bias.spice``). The loop gain is the mirror's, so the 330 pF on VLL
sets a single pole. A block bench of the bias alone, the loop broken by an
ideal voltage source at the shunt's gate, gave these figures (schematic):

+------------------+--------+-----------+-----------+-------------+--------------+
| Point            | VLL, V | Loop gain | Unity     | Phase       | Follower's   |
|                  |        | at DC, dB | gain, MHz | margin, deg | drain        |
|                  |        |           |           |             | margin, V    |
+==================+========+===========+===========+=============+==============+
| tt               | 0.210  | 5.9       | 3.1       | 123         | 0.103        |
+------------------+--------+-----------+-----------+-------------+--------------+
| ss_cold          | 0.209  | 7.1       | 3.9       | 119         | 0.166        |
+------------------+--------+-----------+-----------+-------------+--------------+
| ff_hot           | 0.207  | 3.5       | 1.8       | 134         | 0.049        |
+------------------+--------+-----------+-----------+-------------+--------------+
| ss, 1.08 V, 85 C | 0.219  | 4.6       | 2.2       | 129         | 0.115        |
+------------------+--------+-----------+-----------+-------------+--------------+
| ff, 1.08 V, 85 C | 0.196  | 3.0       | 1.6       | 137         | 0.057        |
+------------------+--------+-----------+-----------+-------------+--------------+

Figures
=======

A whole sweep with linearization on, in the four pieces of the ``inl``
bench, took these Newton iterations and fallbacks. Each piece begins with an
operating point from zero, which ngspice also counts as a fallback, so four
is the floor.

+-----------------------------------------+---------------+---------------+---------------+
| Sweep                                   | tt            | ss_cold       | ff_hot        |
+=========================================+===============+===============+===============+
| kit buffer drive, follower VLL          | 23,840, 44    | 107,189, 162  | 113,387, 443  |
+-----------------------------------------+---------------+---------------+---------------+
| 1. resistor drive                       | 16,833, 32    | 70,835, 119   | 10,624, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 2. resistor drive, ideal VLL (scratch)  |               | 64,220, 105   | 10,618, 4     |
+-----------------------------------------+---------------+---------------+---------------+
| 3. resistor drive and the VLL shunt     | 11,341, 4     | 78,590, 133   | 10,725, 4     |
+-----------------------------------------+---------------+---------------+---------------+

One sweep took about 1.6 minutes of one core at tt and ff_hot and about 10
at ss_cold, against the 3-minute budget, so ``dc_sweep_time`` stays open. At
ss_cold the fallback count moves by tens with small changes of the circuit.

With the level regulators and the lin units in the MSB cells, the CI run of
commit 6ce2d13 took 4.2, 36.9 and 6.3 core-minutes for both sweeps of the
``inl`` bench at tt, ss_cold and ff_hot, so one sweep at ss_cold now takes
about 18 minutes, and 17.1 core-minutes for both at ss with 1.08 V and
85 C. At ss_cold 359 of the 1,024 codes of the sweep with linearization on
fall back to gmin stepping (32 at tt, 58 at ff_hot), with singular-matrix
warnings at an MSB cell's source node. Scratch runs of one piece of 64 codes (768 to 831, 25 fallbacks, 80 s)
left the fallbacks between 23 and 31 when either regulator's pass device, VBC,
VBN, VSWL or VLL was replaced by an ideal source, when the lin devices were
removed, when the drivers' lin stage or the master's cascode went back to
their earlier sizes, and with ``itl2`` at 200 or ``gmin`` at 1e-11 and
1e-10. Narrowing the array's cascodes from 6u back to 1.25u in the extracted
netlist, which moves the operating point and is no design, cut them to 4 and
the time to 23 s. The wide cascode's node (the sources' drain, where ngspice
reports the singular matrix) is therefore the lead, not yet followed.

The resistor drive moved no output by more than 0.0005 LSB at any corner,
on or off, except four outputs at ss_cold with linearization on (0.0022 to
0.0048 LSB). Solved alone at ``reltol=1e-6`` those four codes agree with
the kit-buffer sweep, so the new sweep stops inside the solver's tolerance
there and the drive itself changes nothing. The shunt moved the full scale
up by 0.005 to 0.021 %, because VBN lost the leakage of the old sink's
gates through XRF, and the INL by at most 0.0002 LSB.

The shunt
=========

The DC sweeps run with ``rshunt=1e9``. At ss_cold it moves the INL with
linearization off by 0.0050 LSB against ``rshunt=1e12`` (0.2777 against
0.2827 LSB), over the 0.002 LSB allowed for a change of setting, and it no
longer buys speed. The sweeps keep it so that their figures stay
comparable, and ``dc_sweep_shunt`` is open. The shunts on the devices'
internal gate nodes also draw about 44 nA from VBN through XRF, which
lowers the full scale by 0.26 %, so ``fullscale`` and ``budget`` run with
``rshunt=1e12``.

A code that fails to converge
=============================

At every MSB step of the sweep order one MSB driver and its cell flip, and
Newton falls back to gmin stepping there at every corner, 32 times a sweep
at tt on the landed and on the regulated design, about 2 s each against 0.1
s for a step that converges. A scratch DC run of the bias block, one MSB
driver and one MSB cell reproduces it: the driver's input stepped from 0 to
1.2 V in one step falls back, in two steps of 0.6 V it does not. A binary
driver with a 16-unit cell flips without a fallback, and so does the MSB
driver without its crossed lin stage, or with its lin stage on an ideal VLL
(an ideal VLH, or ideal VSWH and VSWL, leave the fallback). VLL is a PMOS
diode under VLH with a fixed sink from VBN, so it can only source: while
Newton's iterate drives current into it, the diode turns off and the node is
left to the sink's output conductance. This is the one-sided off rail of
review X1, and a VLL that sinks as well as sources is the lead to removing
these fallbacks. Driving the inputs through 10 ohm to 10 MOhm, a shunt of
10 nS in place of 1 nS, and half steps that put the flipping input at
mid-level (which added fallbacks at the inverters' trip point: 44 in a
256-code piece at tt against 8) did not help. With the eight-diode VBC of the
level regulators note one ``mc`` sample stopped at code 320: dynamic and
true gmin stepping, source stepping and the transient operating point all
failed there, and again when the sweep started at that code. With
``itl2=200`` it converges, but that setting costs 15 % of a sweep at tt and
45 % of a piece at ff_hot, for the same fallbacks.

Each piece of a sweep (``meas/dcsweep.py``) therefore keeps the codes it
has solved when a code fails, and runs the rest of the piece again from
that code with ``itl2=200``, at most twice, printing each restart. The
``mc`` bench runs its sweep as one such piece. A converged code is the
same solution within the solver's tolerance whichever setting found it,
and a sweep without a failed code is run exactly as before.
