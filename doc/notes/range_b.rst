==================================================
Note: range B full scale missed half of range A's
==================================================

Cause
=====

The master was a bare diode of 13 units at IREF, so its source drain sat at
its gate voltage, while every array source drain sits one cascode
gate-source voltage under VBC. In operating points of the ``fullscale`` deck
at tt on the schematic, the master drain was 91 mV above the array drains in
range A and 5 mV below them in range B. The unit current follows its drain
voltage by about 0.04 % a millivolt, so the mirror ratio differed between the
ranges by 3.9 % and range A fell short of 8 mA.

The figures below are from the ``fullscale`` bench on the schematic, one run
at each corner.

+------------------------------------+--------+---------+--------+
| Figure                             | tt     | ss_cold | ff_hot |
+====================================+========+=========+========+
| range A full scale (mA)            | 7.590  | 7.357   | 7.755  |
+------------------------------------+--------+---------+--------+
| range B full scale (mA)            | 3.942  | 3.786   | 4.074  |
+------------------------------------+--------+---------+--------+
| range B against half of A (%)      | 3.88   | 2.93    | 5.07   |
+------------------------------------+--------+---------+--------+

A plain wide-swing master, with its gate on its cascode's drain, can't fix
this. The sources run near weak inversion, so VBN (0.20 to 0.36 V over the
corners and ranges) comes within 0.08 V of the array drains in range B at
ss_cold and lies below them at tt and ff_hot (0.20 V against 0.29 V at
ff_hot). The cascode would have no drain-source voltage left.

Fix
===

The master is 12 source units with 12 cascode units on VBC, at the array's
current density, so its source drain sits at the array's. Range B switches in
a copy of both, which halves the cascode density as it does in the array. An
NMOS diode (``XMD``) between IREF and the master's gate drops one threshold,
so the cascode keeps 0.18 to 0.56 V of drain-source voltage. Its 5.4 uA
returns through a 0.73-unit diode at VBN (``XMS``), joined in range B by a
0.81-unit copy that keeps that current equal in both ranges. Together they
set 1023 units to 8 mA. The replica sinks were narrowed (``XNP`` and ``XNPB``
to 9.6u, ``XNSL`` to 74 units, ``XNSW`` to 76), which holds the rails at
their earlier range A levels now that each unit carries 7.82 uA.

The figures below are from the ``fullscale`` bench on the schematic, one run
at each corner.

+------------------------------------+--------+---------+--------+
| Figure                             | tt     | ss_cold | ff_hot |
+====================================+========+=========+========+
| range A full scale (mA)            | 8.024  | 7.962   | 8.051  |
+------------------------------------+--------+---------+--------+
| range B full scale (mA)            | 4.021  | 3.987   | 4.047  |
+------------------------------------+--------+---------+--------+
| range B against half of A (%)      | 0.23   | 0.16    | 0.53   |
+------------------------------------+--------+---------+--------+
| IREF, range A (V)                  | 0.66   | 0.80    | 0.51   |
+------------------------------------+--------+---------+--------+

The node voltages below are operating points of the ``fullscale`` deck at tt,
code 0, on the schematic, with the nodes printed. The array drain is
``xdut.xarray.xu0.ns`` and the master drains are ``xdut.xbias.nm`` and, in
range B, ``xdut.xbias.nmb``.

+-------------------------------+---------------+---------------+
| Node (V)                      | range A       | range B       |
+===============================+===============+===============+
| array source drain            | 0.2154        | 0.2586        |
+-------------------------------+---------------+---------------+
| master source drain           | 0.2236        | 0.2608, 0.2597|
+-------------------------------+---------------+---------------+
| VBN                           | 0.3142        | 0.2642        |
+-------------------------------+---------------+---------------+
| VSWL, before and after        | 0.6624, 0.6623| 0.7081, 0.7099|
+-------------------------------+---------------+---------------+
| VLH, before and after         | 0.9362, 0.9368| 0.9467, 0.9371|
+-------------------------------+---------------+---------------+
| VLL, before and after         | 0.2121, 0.2120| 0.2813, 0.2747|
+-------------------------------+---------------+---------------+
| VBC, before and after         | 0.6767, 0.6772| 0.6876, 0.6776|
+-------------------------------+---------------+---------------+

The range B rails moved because the old range B units carried 3.9 % more than
half of range A's, so the replica current was high. They now match range A
for VBC and VLH, as the replica design intends.

The master drain still sits 8 mV above the array's in range A at tt, 25 mV at
ss_cold and 9 mV below at ff_hot. The master's cascode drain is at IREF while
the array's is at the switch's source, and the short cascode's threshold
follows that drain voltage. This sets the spread of the range A full scale
over the corners.

The ``settle`` bench at tt on the schematic reads 0.76 ns, against 0.75 ns in
the earlier CI run of the same bench, with the VSWL droop at 9.7 mV and the lowest common-source node at
0.46 V. The ``inl`` bench at tt on the schematic reads 0.119 LSB of
single-ended INL, against 0.108 LSB in that CI run, with the full scale 5.7 %
higher. It was not run at ss_cold or ff_hot.

Note that IREF is now inside the master's loop. The bench drives it from an
ideal source, and an AC run of the ``fullscale`` deck with 1 pF added at IREF
showed up to 1.6 dB of peaking in the master current (range B, ss_cold) and
none without it. The reference source must also allow IREF to reach 0.8 V at
ss_cold.
