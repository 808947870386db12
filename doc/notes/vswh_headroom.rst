=======================================
Note: no headroom for a VSWH rail at ss
=======================================

Cause
=====

With body effect the 0.3 um switch needs 0.57 V of gate-source voltage at
ss_cold, so a common-source node at 0.42 V asks for VSWH near 0.99 V under a
1.08 V supply. The replica branch's PMOS source and the rail's follower bias
had 0.08 V left, fell into triode, and the replica set the node at 0.28 V
instead of 0.42 V, which left the cascode 0.06 V.

Fix
===

The switch high level is VDDA. The switch is 0.4u/0.13u a unit, and the
common-source node sits one switch gate-source voltage under the supply, so it
follows the supply as the output swing does: 0.40 V at ss_cold, 0.50 V at tt
and 0.77 V at ff_hot against lowest outputs of 0.67, 0.79 and 0.91 V. Only
VSWL, a PMOS diode under VDDA, remains as a switch rail.

Later
=====

The review of the landed design found that a common-source node one switch
gate-source voltage under VDDA moves with the switch's threshold, so the
cascode went into triode at the slow corners and the switch reached its knee
at the fast ones. VSWH came back as a regulated rail whose pass device
saturates at VDDA where the supply is low, with a wider cascode and switch
for the headroom at ss with 1.08 V (stack headroom note).
