=====================
Note: crossed corners
=====================

1. Runs
=======

The specification's ranges (1.08 to 1.32 V, -20 to 85 C) and the kit's
passive corners allow crossings that the three locked corners do not cover.
``make crossings`` runs the short benches of each block once at six of them,
outside CI, with ``signoff sim`` on ``signoff/crossings.toml``, which adds
the crossings as corners to the whole DAC's configuration. The benches are
``fullscale`` (bias and ranges), ``cells`` (one cell of each kind at the
bias block's levels, with the node solve of the array), ``settle`` (drivers,
clock buffer and array) and ``func`` (the whole DAC with its logic). The
figures below are from the schematic, with the estimated wire loads, in one
run of ``make crossings`` on the tree of this note. The INL figures are the
node solve's predictions from the cell tables, which agreed with the
whole-DAC ``inl`` bench within 0.003 LSB at the locked corners.

.. include:: crossings_table.rst

2. Findings
===========

Every row that holds at every corner holds at all six crossings: range_b,
settle_fs, func and the predicted single-ended INL with linearization on.
The logic's supply apart from the analog supply, in either direction, moves
nothing that the rows read.

The linearization loses most of its effect at the crossings, as it already
does at ff_hot (ratio 1.62 on the whole DAC). The inl_lin_gain row is
judged at ss_cold only, where linearization off is worst of the locked
corners, but two crossings break that assumption:

- At ss with 1.08 V and 85 C the INL with linearization off is 0.437 LSB,
  worse than at ss_cold (0.283 LSB), and the ratio there is 2.5.
- At ss_cold's supply and temperature with the passives at their fast corner
  (``ss_res_fast``), the row's own corner with only the passives crossed, the
  ratio is 2.95 against the limit of 4.

The cause of the passive miss was found in the cell tables. The lin source's
drain level is set by a fixed current from the reference through the poly
resistor XRV, and the MSB sources' drain level by the same kind of current
through XRC. Neither level follows the devices' overdrive, so with the
resistors at their fast corner the lin cell's conductance rises by 5 to 8 %
and the MSB cell's falls by 12 to 21 % over the swing (against ss_cold, same
bench). The ratio of the two goes from
1.31 to 1.75 at the lowest output, past the multiple that the node solve
finds best. The hot crossings show the other half of the same weakness, since
the lin cell's conductance does not follow the MSB cell's steep rise near the
lowest output once hot (0.85 and 0.54 of it at ss and ff with 1.08 V and
85 C).

3. Mend
=======

The mend at the cause is to set both drain levels from MOS replicas instead
of resistors: a replica of the lin source at the gate VBN for XRV, whose
triode point then tracks the lin source's own, and a wide-swing level for
the cascodes for XRC. Both change the bias block's range B behaviour,
because the replica current is held constant across the ranges while the
unit current halves, so they need a design pass of their own through the
``cells`` and ``fullscale`` benches at every corner and crossing. That pass
was not made. The crossings of the linearization stay listed in
``signoff/pending``.
