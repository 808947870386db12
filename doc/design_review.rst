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
| R1  | Lin cells of exactly equal conductance    | serious  | Lin cell conductance 1.3 to 1.4 times the   | ``cells`` bench (node solve, every       |
|     | leave the residue of equation (12), ratio |          | MSB cell's at ss_cold (lin source low in    | corner) and ``inl`` (``inl_se_ratio``,   |
|     | 3.5 at ss_cold                            |          | triode, XRV 3 um), and the extra unit's     | every corner)                            |
|     |                                           |          | copy switch widened to 0.33u so the lin and |                                          |
|     |                                           |          | extra currents agree within 0.3 % (see the  |                                          |
|     |                                           |          | linearization note)                         |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R2  | Binary cells limit the ratio              | serious  | Not done: binary cells use the MSB unit     | ``inl`` bench. Open                      |
|     |                                           |          | stack, so every source sees the same drain  |                                          |
|     |                                           |          | voltage; a longer cascode moved it by 60 mV |                                          |
|     |                                           |          | and cost 2 % of weight per unit             |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R3  | A DC sweep can't pass clocked registers   | serious  | Driver latch transparent with CLK low       | ``inl``, ``mc``, ``fullscale``;          |
|     |                                           |          | (transmission-gate latch); the DC benches   | ``check_sweep`` rejects a flat sweep or  |
|     |                                           |          | hold the latch clock low and drive the 36   | a DNL at or below -1 LSB                 |
|     |                                           |          | inputs through kit buffers                  |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R4  | The power row would miss the logic        | serious  | ``sine`` bench carries the synthesized      | ``sine`` prints ``power_mw`` and         |
|     |                                           |          | logic on the kit's stdcell SPICE on VDDD    | ``logic_mw``                             |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R5  | ``typ`` would exceed CI's time            | serious  | 20 to 50 ps print steps, logic in d_cosim   | CI prints each bench run's time and the  |
|     |                                           |          | for ``func`` and ``typ``, few saved nodes,  | core-minutes of all runs                 |
|     |                                           |          | KLU at reltol 1e-3 with the XSPICE trtol    |                                          |
|     |                                           |          | restored                                    |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R6  | Driver level rails too weak               | serious  | The switch high level is VDDA itself.       | ``settle`` prints ``vswl_droop_mv``      |
|     |                                           |          | VSWL is a 0.6 mA PMOS diode with 70 pF;     | and ``cs_min_v``                         |
|     |                                           |          | VLH and VLL have 0.62 mA followers, 70 pF   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R7  | A fixed common-source node fails hot      | serious  | The common-source node sits one switch      | ``inl`` at ff_hot; ``make crossings`` at |
|     |                                           |          | gate-source voltage under VDDA, so it       | ss and ff with 1.08 V and 85 C           |
|     |                                           |          | follows the supply and the output swing     | (crossed corners note)                   |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R8  | VSWL far below the switch turn-on         | minor    | VSWL hangs one PMOS threshold under VDDA,   | ``settle`` prints ``cs_min_v``           |
|     |                                           |          | 0.45 to 0.6 V of swing                      |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R9  | Matching bounds too loose                 | minor    | 40 um2 unit source (10u/4u), 32 units a     | ``mc`` bench over 20 seeds               |
|     |                                           |          | separate instance per MSB cell              |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| R10 | The ratio row's corner is a prediction    | minor    | ``inl`` sweeps with linearization on and    | ``inl`` at every corner in CI, figures   |
|     |                                           |          | off and prints ``inl_se_off_lsb`` and       | in the README                            |
|     |                                           |          | ``inl_se_ratio`` at every corner            |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S1  | VSWH has no headroom for its replica and  | serious  | Held: at ss_cold the rail needed 0.99 V     | ``settle`` and ``inl`` at ss_cold; the   |
|     | follower at 1.08 V, hot                   |          | under a 1.08 V supply. Fixed by driving the | hot, low-supply runs of ``make           |
|     |                                           |          | switch high level from VDDA, with no rail   | crossings`` (crossed corners note)       |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| S2  | Coarse ramps leave low binary bits at 0   | serious  | Held. Ramps of 33 n (``func``) and          | ``func``, ``typ``; ``tests/test_codes``  |
|     |                                           |          | round(1023 n/127) (``typ``) toggle every    | checks that every bit toggles            |
|     |                                           |          | binary bit through the logic                |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+

2. Review of the first cut
==========================

The table below holds the findings of the review of the first cut (V1 to V7).

+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| No. | Failing case                              | Severity | Fix or reason for none                      | Covered by                               |
+=====+===========================================+==========+=============================================+==========================================+
| V1  | The lin DAC barely linearizes: ratio 1.39 | serious  | Lin cell redesigned from the cells bench:   | ``cells`` (g ratio and predicted INL at  |
|     | at tt and 1.11 at ss_cold                 |          | the ratio was held by a 2.9 % lin and extra | every corner), ``inl`` with              |
|     |                                           |          | current difference, fixed with a wider copy | linearization on and off at every corner |
|     |                                           |          | switch, then the lin conductance raised     |                                          |
|     |                                           |          | with a lower VLH                            |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V2  | The whole-DAC DC sweep is too slow for CI | serious  | Transmission-gate driver latch, rshunt=1e9, | Core-minutes by bench printed by CI; the |
|     |                                           |          | a VLL that sinks (mirrored shunt) and a     | DC sweep note; ``dc_sweep_time``         |
|     |                                           |          | 1 kOhm DC drive in place of kit buffers:    | pending                                  |
|     |                                           |          | no fallback at tt and ff_hot, about 1.6     |                                          |
|     |                                           |          | core-minutes a sweep. Open: at ss_cold the  |                                          |
|     |                                           |          | falls of the binary lines still fall back,  |                                          |
|     |                                           |          | about 9 minutes a sweep                     |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V3  | Range B misses 3 %                        | serious  | Cascode master at the array's density in    | ``fullscale`` at every corner            |
|     |                                           |          | both ranges, with a level-shifted gate      |                                          |
|     |                                           |          | (range B note)                              |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V4  | The ramp error is ten times the DC INL    | minor    | The cascode drains couple the outputs into  | ``func`` at every corner                 |
|     |                                           |          | VBC, which the diode branch restores        |                                          |
|     |                                           |          | slowly; 33 pF of MOS capacitance on VBC     |                                          |
|     |                                           |          | (ramp error note)                           |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V5  | The mismatch row has no bench in the      | minor    | ``mc`` is back in ``signoff/maelin.toml``,  | ``signoff run``                          |
|     | configuration                             |          | one sample a run, 20 seeds                  |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V6  | The latch interface race is judged        | minor    | The flow's SDC holds T and B until the      | ``flow`` (hold slack, rows logic_hold    |
|     | nowhere                                   |          | latches close: clkbuf delay and latch hold  | and logic_setup); ``benches/clk_latch``  |
|     |                                           |          | simulated at ff_hot (0.092 ns) as the       | for the window (logic flow note)         |
|     |                                           |          | outputs' minimum delay                      |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| V7  | CI has less than a factor of 2 of time    | serious  | Faster DC sweeps and transient decks,       | Bench times and the processor time of    |
|     | margin                                    |          | longer time-outs, unfinished runs           | the whole run, printed by CI             |
|     |                                           |          | reported as unfinished, the inl bench's     |                                          |
|     |                                           |          | sweeps side by side in pieces, a model      |                                          |
|     |                                           |          | fault that reruns no DC sweep, and sweeps   |                                          |
|     |                                           |          | without fallbacks at tt and ff_hot: the     |                                          |
|     |                                           |          | clean-clone run of cfd74b6 took 24 minutes  |                                          |
|     |                                           |          | for ``make check`` and 140 core-minutes in  |                                          |
|     |                                           |          | all                                         |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+

3. Review of the landed design
==============================

The table below holds the findings of the review of the landed design (W1
to W5), made on the design that met every locked row at the three corners.

+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| No. | Failing case                              | Severity | Fix or reason for none                      | Covered by                               |
+=====+===========================================+==========+=============================================+==========================================+
| W1  | The cell stack's headroom moves from      | serious  | Fixed. VBC comes from a diode of a fifth of | Rows stack_margin and stack_margin_typ   |
|     | device to device across the corners: the  |          | a cascode unit, and VSWH is regulated from  | (cells), vswh_stability (bias_loop) and  |
|     | cascode is in triode at the slow corners  |          | a four-unit replica so that the common-     | its fault vswh_miller_missing,           |
|     | and the switch at its knee at the fast    |          | source node sits the cascode's saturation   | powerup_vswh, and make crossings         |
|     | ones, at the lowest output                |          | voltage and a margin over the sources'      |                                          |
|     |                                           |          | drains, saturating at VDDA where the supply |                                          |
|     |                                           |          | is low; cascode 6u and switch 0.8u a unit.  |                                          |
|     |                                           |          | The least margin is 23 mV at ss, 1.08 V, 85 |                                          |
|     |                                           |          | C and 57 mV at tt (stack headroom note)     |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| W2  | The linearization holds at its locked     | serious  | Fixed in part. Each MSB cell carries two    | Locked inl_lin_gain (inl), rows          |
|     | corner only: ratio 1.6 at ff_hot and 1.6  |          | lin units whose sources stay with their     | inl_lin_gain_hot_slow and                |
|     | to 2.9 at the crossings                   |          | output and are diverted into the common-    | inl_lin_gain_hot_fast (cells) and their  |
|     |                                           |          | source node, and VLH is regulated from a    | fault diversion_into_sources, make       |
|     |                                           |          | replica lin unit; no level comes from a     | crossings                                |
|     |                                           |          | resistor. The predicted ratio is 4.36 or    |                                          |
|     |                                           |          | more at every corner and crossing. The lin  |                                          |
|     |                                           |          | over MSB conductance stays within 15 % of   |                                          |
|     |                                           |          | tt's at mid-swing and the supply, but falls |                                          |
|     |                                           |          | to 0.74 to 0.83 of it at the lowest output  |                                          |
|     |                                           |          | at ss_cold and the hot crossings with 1.08  |                                          |
|     |                                           |          | V (linearization note, pending              |                                          |
|     |                                           |          | lin_tracking)                               |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| W3  | The master mirror is a feedback loop      | serious  | None needed. The ``bias_loop`` bench cuts   | Locked row ``bias_stability`` at every   |
|     | through the IREF pin whose stability is   |          | the loop at XMD's source; the worst margin  | corner (``bias_loop``), its fault        |
|     | shown nowhere                             |          | is 50.4 deg at ss_cold in range B with 1 to | ``filter_resistor_long``, rows           |
|     |                                           |          | 1.5 pF on the pin, 50.2 deg at the worst    | vswh_stability and vlh_stability, and    |
|     |                                           |          | crossing, so no damping was added. The same | the crossings (bias loop note)           |
|     |                                           |          | bench now also cuts the VSWH and VLH        |                                          |
|     |                                           |          | regulators, each 60 deg or more             |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| W4  | The lin and extra currents hang on        | minor    | Fixed. One lin source carries the lin       | mc                                       |
|     | minimum switches over sources in triode,  |          | current in both states, so its own spread   |                                          |
|     | so their mismatch about doubles an MSB    |          | moves a constant offset only. What is left, |                                          |
|     | step's variance                           |          | the lin and diversion switches' spread      |                                          |
|     |                                           |          | moving the source's drain between the       |                                          |
|     |                                           |          | states, adds 4.6 % to an MSB step's         |                                          |
|     |                                           |          | variance in a 60-seed Monte Carlo of one    |                                          |
|     |                                           |          | MSB cell at tt (scratch run, schematic)     |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| W5  | The circuit's own dynamic linearity is    | minor    | Open, failing on transistors: the circuit   | Nothing yet. Open (pending               |
|     | never measured, and the drivers steer one |          | fails 66 dBc near fs/17 at tt in both       | sfdr_circuit)                            |
|     | direction a stage earlier than the other  |          | ranges (datasheet section 4.4). The sine    |                                          |
|     |                                           |          | bench prints power only; the driver timing  |                                          |
|     |                                           |          | bench and a bench of the circuit's SFDR are |                                          |
|     |                                           |          | not built yet                               |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+

4. Review of the regulated design
=================================

The table below holds the findings of the review of the regulated design
(X1 to X6), made on the design that met every row at the three corners and
the seven crossings.

+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| No. | Failing case                              | Severity | Fix or reason for none                      | Covered by                               |
+=====+===========================================+==========+=============================================+==========================================+
| X1  | The off-level rails' sinks halve in range | serious  | Open. VSWL and VLL still hang under VSWH    | Nothing yet. Open                        |
|     | B while the switch gate charge does not,  |          | and VLH as diodes with sinks from VBN. A    |                                          |
|     | so VSWL and VLL rise under a full-scale   |          | scratch DC run of one MSB driver also       |                                          |
|     | alternating pattern (VSWL 70 to 140 mV in |          | traced the whole-DAC DC sweeps' fallback at |                                          |
|     | 200 ns)                                   |          | every MSB step to VLL's one-sided drive (DC |                                          |
|     |                                           |          | sweep note)                                 |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| X2  | The regulators' amplifiers leave          | serious  | Fixed. Each amplifier is a PMOS pair in 10u | Rows vswh_regulation, vlh_regulation and |
|     | regulation at ff_hot (csr 24 to 27 mV and |          | fingers mirrored to a push-pull output that | regulator_margin (cells, every corner),  |
|     | pr 47 to 77 mV off their references, XA2  |          | reaches within about 0.1 V of either rail;  | vswh_stability and vlh_stability         |
|     | and XB2 in triode) and saturate at ss,    |          | the VSWH pair sits on its own well. Every   | (bias_loop), the crossings table (make   |
|     | 1.08 V, 85 C                              |          | amplifier device keeps 68 mV or more and    | crossings)                               |
|     |                                           |          | each loop holds its node within 1.8 mV at   |                                          |
|     |                                           |          | the locked corners and the crossings where  |                                          |
|     |                                           |          | the supply allows. At ss with 1.08 V and 85 |                                          |
|     |                                           |          | C the VSWH pass device is fully on by       |                                          |
|     |                                           |          | design, VSWH sits 3.5 mV under VDDA and the |                                          |
|     |                                           |          | stack keeps 22.7 mV (level regulators note) |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| X3  | Single small devices set the stack's      | serious  | Fixed in part. VBC from eight diodes at 528 | Rows margin_mc_hot_slow and              |
|     | levels: VBC from one 1.15u/0.3u diode     |          | uA, 32-unit replicas with 16 separate       | margin_mc_hot_fast (margins, 20 samples  |
|     | (6.6 mV) and VSWH from one replica switch |          | switch devices, VBL from 16 units, the VLH  | each) and the planted fault              |
|     | draw (6 mV), and the margins are judged   |          | replica fed from VBN, larger amplifier      | vbc_diode_small                          |
|     | without mismatch                          |          | pairs and mirrors. Over 20 samples VBC,     |                                          |
|     |                                           |          | VBL, csr - refn and pr - refp spread 0.7 to |                                          |
|     |                                           |          | 1.4 mV, and VSWH and VLH 2.3 and 2.5 mV of  |                                          |
|     |                                           |          | their own beyond the level they follow      |                                          |
|     |                                           |          | (pending level_sigma). The MSB stack keeps  |                                          |
|     |                                           |          | 18.7 mV at ss and 33.9 mV at ff, 1.08 V, 85 |                                          |
|     |                                           |          | C (level regulators note)                   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| X4  | The ramp error tripled with the regulated | minor    | Not traced. With the regulators redone CI   | func and typ. Open until traced          |
|     | rails (func 0.12 to 0.15 LSB against a DC |          | reads func 0.078 to 0.086 LSB and typ 0.064 |                                          |
|     | INL of 0.01 to 0.04)                      |          | (run of the tree of 90cdde5), about half    |                                          |
|     |                                           |          | the figures above                           |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| X5  | The stretch mismatch row is missed at one | minor    | No design change. CI's run of the tree of   | mc (row inl_diff_mc_stretch)             |
|     | seed (0.555 LSB at seed 15)               |          | 90cdde5 reads 0.377 LSB at worst (seed 16), |                                          |
|     |                                           |          | within the stretch row, because the seeds   |                                          |
|     |                                           |          | draw differently once the bias holds more   |                                          |
|     |                                           |          | devices; the unit sources' spread is        |                                          |
|     |                                           |          | unchanged                                   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
| X6  | Each output's capacitance follows the     | minor    | Open. The capacitance at an output rises    | Nothing yet. Open                        |
|     | code and sets its single-ended spectrum   |          | with the number of MSB cells steered to it  |                                          |
|     |                                           |          | and is above 1200 fF toward full scale; row |                                          |
|     |                                           |          | array_cout reads the mid-scale code only,   |                                          |
|     |                                           |          | and no bench measures the code dependence   |                                          |
+-----+-------------------------------------------+----------+---------------------------------------------+------------------------------------------+
