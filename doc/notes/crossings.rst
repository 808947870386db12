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
``bias_loop`` (the master mirror's loop gain). The
figures below are from the transistor-level circuit with the array taken
from its extracted layout, in one run of ``make crossings`` on the tree of
this note. The INL figures are the
node solve's predictions from the cell tables, which agreed with the
whole-DAC ``inl`` bench within 0.003 LSB at the locked corners.

.. include:: crossings_table.rst

2. Findings
===========

Every row that holds at every corner holds at all seven crossings: range_b,
settle_fs, func, bias_stability and the predicted single-ended INL with
linearization on. The bias loop's margin is least at ss with 1.32 V and
-20 C (bias loop note).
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

The cause of the passive miss was found in the cell tables and in the bias
block's operating point (a ``.op`` of the bias with one lin cell, same
corners). The MSB sources' drain level is a fixed current from the
reference through the poly resistor XRC, and the lin switch's off level VLL
one through XRW. With the passives at their fast corner the source drains
drop from 0.224 to 0.188 V, VBC from 0.750 to 0.711 V and VLL from 0.201 to
0.172 V, while the lin source's drain moves by only 2 mV. The MSB cell's
conductance falls by 12 to 21 % over the swing and the lin cell's rises by 5
to 8 %, so their ratio goes from 1.31 to 1.75 at the lowest output, past the
multiple that the node solve finds best. The hot crossings show a second
weakness, already seen at ff_hot: once hot, the lin cell's conductance does
not follow the MSB cell's steep rise near the lowest output (0.85 and 0.54
of it at ss and ff with 1.08 V and 85 C).

3. Mend
=======

The mend at the cause is a cascode level that follows the devices instead
of a resistor, for example a cascode gate set by a diode of a fraction of
the unit's width, as in a wide-swing mirror, which places the source drains
a fixed part of the overdrive above saturation. A device in triode at VBN
in place of XRC cannot reach the 0.22 V needed, since its drain stays below
the overdrive. The change moves the bias block's range B behaviour and the
MSB cell's conductance at every corner, so it needs a design pass of its own
through the ``cells`` and ``fullscale`` benches at every corner and crossing.
That pass was not made, and the crossings of the linearization stay listed
in ``signoff/pending``.
