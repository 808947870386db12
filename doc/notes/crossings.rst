=====================
Note: crossed corners
=====================

1. Runs
=======

The specification's ranges (1.08 to 1.32 V, -20 to 85 C) and the kit's
passive corners allow crossings that the three locked corners do not cover.
``make crossings`` runs the short benches of each block once at seven of them,
outside CI, with ``signoff sim`` on ``signoff/crossings.toml``, which adds
the crossings as corners to the whole DAC's configuration. The benches are
``fullscale`` (bias and ranges), ``cells`` (one cell of each kind at the
bias block's levels, with the node solve of the array), ``settle`` (drivers,
clock buffer and array), ``func`` (the whole DAC with its logic) and
``bias_loop`` (the bias block's loops; the table gives the master
mirror's). The
figures below are from the transistor-level circuit with the array taken
from its extracted layout, in one run of ``make crossings`` on commit
6ce2d13, which also runs the ``cells`` bench at the three locked
corners for the conductance against tt's. The INL figures are the
node solve's predictions from the cell tables, which agree with the
whole-DAC ``inl`` bench within 0.0005 LSB at ss with 1.08 V and 85 C
(section 2). The table predates the regulators' rows that
``scripts/crossings.py`` now adds (regulation errors, amplifier margin,
VSWH's headroom) and was not generated again for the redone regulators; the
``cells`` bench's figures at all ten points on that design, regulation
included, are in the level regulators note.

.. include:: crossings_table.rst

2. Findings
===========

Every row that holds at every corner holds at all seven crossings: range_b,
settle_fs, func, bias_stability and the predicted single-ended INL with
linearization on, which is at most 0.042 LSB. The predicted linearization
gain is 4.36 or more at every corner and crossing, least at ff_hot and at ff
with slow passives (4.36), and 4.94 and 5.04 at the two hot crossings with
1.08 V, which the rows ``inl_lin_gain_hot_slow`` and ``inl_lin_gain_hot_fast``
hold in CI. Single-ended INL with linearization off is worst at those two
crossings (0.206 and 0.209 LSB). The least stack margin at the lowest output
is 23 mV, at ss with 1.08 V and 85 C, where VSWH sits at the supply. The
passive crossings read exactly as their device corners in the ``cells``
bench, because no level of the bias depends on a resistor. The bias loop's
margin is least at ss with 1.32 V and -20 C (bias loop note). The logic's
supply apart from the analog supply, in either direction, moves nothing that
the rows read.

The lin over MSB conductance stays within 15 % of its tt value at mid-swing
and at the supply everywhere. At the lowest output it falls to 0.83 of it at
ss_cold and to 0.74 to 0.78 at the two hot crossings with 1.08 V, where the
MSB switch nears its knee and the lin switch does not (linearization note).
That shortfall is listed in ``signoff/pending``.

A whole-DAC ``inl`` run at ss with 1.08 V and 85 C on commit 6ce2d13
(``signoff sim signoff/maelin.toml inl --corner ss_cold --at temp=85``, extracted array,
17.1 core-minutes for both sweeps) reads 0.0413 LSB with linearization on,
0.2058 LSB off and a ratio of 4.98, against the node solve's 0.0417, 0.2062
and 4.94.

3. Before
=========

On the design before the level regulators, the predicted ratio was 2.5 at ss
with 1.08 V and 85 C, 1.7 at ff with 1.08 V and 85 C, 1.6 at ff with slow
passives and 2.95 at ss_cold with fast passives. The MSB sources' drain
level was a fixed current through the poly resistor XRC and the lin source's
through XRV, so the passives' corner moved the MSB cell's conductance by 12 to
21 % while the lin cell's moved the other way, and once hot the lin cell did
not follow the MSB cell's rise near the lowest output, where the cascode or
the switch had left saturation. The stack headroom note and the
linearization note give the mend: VBC from a diode, VSWH and VLH from
replicas, and lin units whose sources stay with their outputs.
