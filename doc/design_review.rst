=====================================
maelin design review of the plan
=====================================

1. Findings
===========

The table below holds each finding of the review of the plan, in the plan's
numbering (R1 to R10), and the cases of the second review (S1, S2). Severity is
the reviewers'. The last column names the bench or run that covers the finding,
or says what is still open.

+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| No. | Failing case                              | Severity | Fix or reason for none                      | Covered by                               |
+=====+===========================================+==========+=============================================+==========================================+
| R1  | Lin cells of exactly equal conductance    | serious  | Lin cell without cascode, source at the     | ``inl_lin`` bench (``make inl``) prints  |
|     | leave the residue of equation (12),       |          | edge of triode at a replica-set drain       | ``inl_se_ratio``. Open: array trials put |
|     | ratio 3.5 at ss_cold                      |          | voltage (VLH), and a copy of its source and | the ratio below 4 in the first cut, see  |
|     |                                           |          | switch as the MSB cell's extra unit         | ``doc/notes/linearization.rst``          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R2  | Binary cells limit the ratio              | serious  | Not done: binary cells use the MSB unit     | ``inl`` bench. Open                      |
|     |                                           |          | stack, so every source sees the same drain  |                                          |
|     |                                           |          | voltage; a longer cascode moved it by 60 mV |                                          |
|     |                                           |          | and cost 2 % of weight per unit             |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R3  | A DC sweep can't pass clocked registers   | serious  | Driver latch transparent with CLK low; the  | ``inl``, ``mc``, ``fullscale``;          |
|     |                                           |          | DC benches hold the latch clock low and     | ``check_sweep`` rejects a flat sweep or  |
|     |                                           |          | drive the 36 inputs through kit buffers     | a DNL at or below -1 LSB                 |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R4  | The power row would miss the logic        | serious  | ``sine`` bench carries the synthesized      | ``sine`` prints ``power_mw`` and         |
|     |                                           |          | logic on the kit's stdcell SPICE on VDDD    | ``logic_mw``                             |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R5  | ``typ`` would exceed CI's time            | serious  | 20 to 25 ps print steps, logic in d_cosim   | CI prints the run time of the check      |
|     |                                           |          | for ``func`` and ``typ``, few saved nodes   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R6  | Driver level rails too weak               | serious  | The switch high level is VDDA itself.       | ``settle`` prints ``vswl_droop_mv``      |
|     |                                           |          | VSWL is a 0.6 mA PMOS diode with 70 pF;     | and ``cs_min_v``                         |
|     |                                           |          | VLH and VLL have 0.62 mA followers, 70 pF   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R7  | A fixed common-source node fails hot      | serious  | The common-source node sits one switch      | ``inl`` at ff_hot; the run at ss, 1.08 V |
|     |                                           |          | gate-source voltage under VDDA, so it       | and 85 C is the crossed-corners work,    |
|     |                                           |          | follows the supply and the output swing     | not run yet                              |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R8  | VSWL far below the switch turn-on         | minor    | VSWL hangs one PMOS threshold under VDDA,   | ``settle`` prints ``cs_min_v``           |
|     |                                           |          | 0.45 to 0.6 V of swing                      |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R9  | Matching bounds too loose                 | minor    | 40 um2 unit source (10u/4u), 32 units a     | ``mc`` bench over 20 seeds               |
|     |                                           |          | separate instance per MSB cell              |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R10 | The ratio row's corner is a prediction    | minor    | ``inl_lin`` prints ``inl_se_off_lsb`` and   | ``make inl`` at each corner, outside CI; |
|     |                                           |          | ``inl_se_ratio`` at every corner            | open, no figure recorded yet             |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S1  | VSWH has no headroom for its replica and  | serious  | Held: at ss_cold the rail needed 0.99 V     | ``settle`` and ``inl`` at ss_cold; the   |
|     | follower at 1.08 V, hot                   |          | under a 1.08 V supply. Fixed by driving the | hot, low-supply run is crossed-corners   |
|     |                                           |          | switch high level from VDDA, with no rail   | work, not run yet                        |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S2  | Coarse ramps leave low binary bits at 0   | serious  | Held. Ramps of 33 n (``func``) and          | ``func``, ``typ``; ``tests/test_codes``  |
|     |                                           |          | round(1023 n/127) (``typ``) toggle every    | checks that every bit toggles            |
|     |                                           |          | binary bit through the logic                |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
