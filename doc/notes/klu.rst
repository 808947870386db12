================================================
Note: KLU aborted the DC sweep at the IREF node
================================================

Cause
=====

With ``.option klu`` the 1,024-code sweep of the ``inl`` bench reported a
singular matrix at the IREF node and aborted after 402 codes at tt, so the
post script found a short sweep and failed. The sparse solver never aborted
but took 3 to 7 s a code.

Fix
===

``rshunt=1e12`` puts 1 pS on every node. KLU then recovered from each singular
step, and a 51-code probe over the failing range took 106 s against 375 s with
the sparse solver. The shunt moves no output by more than a picoampere per
volt.
