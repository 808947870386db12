===========================================
Note: bench parameter named like a net
===========================================

Cause
=====

An early array bench defined ``.param vbc=0.73`` to set the cascode bias
source, while the cells name their cascode gate port ``VBC``. ngspice's
numparam substituted the parameter into the cell instance lines, so every
cascode gate lost its net. The array drew 0.6 mA instead of 8 mA, with the
source drains at 5 mV, and the DC sweep needed gmin stepping at every code.

Fix
===

Bench parameters are named apart from every net (``range_sel``, never a pin
name). The supplies of the benches are the nets ``vdda`` and ``vdig``, so the
corner parameters ``vdd`` and ``vddd`` that signoff sets name no net.
