=========================================
Note: logic flow and driver latch window
=========================================

1. Design
=========

The decoder and retiming logic (``rtl/maelin_logic.sv``) goes through the
kit's stock OpenROAD flow on sg13g2_stdcell at 400 MHz by ``flow/run.sh``,
which is the command bench ``flow`` and the target ``make flow``. The flow
repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners in one run, with a 5 % derate on cells and nets. The routed
block is extracted by OpenRCX, and the script reads slack and violation
counts from the flow's own reports. A missing report, key or line stops the
script without figures.

The block's outputs T[30:0] and B[4:0] feed the 36 driver latches. Each latch
is transparent while its clock is low and holds from the rising edge. Its
clock is CLK through ``clkbuf``, so the logic registers on the rising edge of
CLK and the latches take T and B on the falling edge, half a period later.

2. Constraints
==============

The SDC (``flow/maelin_logic.sdc``) holds the constraints below. Output
delays count from CLK at the macro pin, which also drives ``clkbuf``.

==========================  ==========================  ==========================================
Constraint                  Value                       Source
==========================  ==========================  ==========================================
clock CLK                   2.5 ns                      400 MS/s
derate, early and late      0.95, 1.05                  the specification's 5 %
input delay, D and RST_N    1.0 ns max, 0.1 ns min      budget, 40 % of the period to the source
input driver                sg13g2_buf_4                as the benches drive CLK
output load, T and B        15 fF                       one latch input and its wire, estimate
output max delay            0 ns to the falling edge    the latches open on the falling edge
output min delay            -0.092 ns to the rising     clkbuf delay plus latch hold, section 3
                            edge
==========================  ==========================  ==========================================

The setup side leaves the buffer's delay of the falling edge as margin. The
hold side is the race: T and B change after the rising edge through the
block's own clock tree, and the latches close only after ``clkbuf`` has
carried the same edge to them.

3. Latch window
===============

``benches/clk_latch.sp`` simulates the analog top with its bias, ``clkbuf``
and all 36 latches as their real load, and steps the 31 thermometer lines
through kit buffers at offsets 10 ps apart after the rising edge of CLK,
rising in one period and falling in the next. A latch fails when its switch
gate SWP moves by more than 10 % of its swing while it should hold. The
window is the later of the two measured offsets (50 % of the line against
50 % of CLK) of the first line that holds above the last that fails, so it
is high by up to one step. ``make latch-window LATCH_CORNER=...`` runs it through
``signoff sim`` on the schematic.

The table below gives the figures of these runs. The SDC takes ff_hot, where
the buffer is fastest.

=========  ================  =================  ==============
Corner     clkbuf_delay_ns   latch_window_ns    latch_hold_ns
=========  ================  =================  ==============
ff_hot     0.114             0.092              -0.022
tt         0.155             0.113              -0.041
ss_cold    0.239             0.173              -0.067
=========  ================  =================  ==============

The hold time is negative because the latch's input transmission gate shuts
before its clock reaches 50 %. At ss_cold the window is longer, but the
logic is slow as well. At the flow's slow corner the outputs change no
earlier than 0.766 ns after CLK (port hold slack 0.674 ns against 0.092 ns),
far beyond 0.173 ns.

4. Results
==========

The figures below come from the extracted layout of one run of the bench
``flow`` (``signoff sim signoff/maelin.toml flow --corner tt``) on this tree.
The flow took 203 s with two cores on a shared machine, 96 s of it in
detailed routing.

==========================  =========  ================================
Figure                      Value      Note
==========================  =========  ================================
setup_slack_ns              0.346      slow corner, CLK to T at 0.90 ns
hold_slack_ns               0.100      fast corner, RST_N removal
port_hold_slack_fast_ns     0.224      T and B against the latch window
violations                  0          see below
drc_density_markers         13         not counted, section 5
flow_seconds                203
==========================  =========  ================================

The violations are the sum of the detailed router's DRC count, antenna nets
and pins after routing, slew, capacitance and fanout violations at the
finish stage, and the markers of the kit's KLayout deck that the flow runs
(``make drc``) apart from its density rules. Each was 0. The block holds 169
cells, 66 of them timing repair buffers, on 130 um by 130 um.

5. Density rules
================

The kit's KLayout deck in the flow checks global density of Activ, GatPoly
and Metal1 to Metal5, and coverage over every 800 um by 800 um window. These
rules hold for the whole chip after its fill, and the window is larger than
the block. The flow's metal fill (``USE_FILL``) clears the TopMetal rules,
and 13 markers remain, one for each of the other rules, each over the whole
block. They are printed as ``drc_density_markers`` and not counted as
violations. Density must be checked where the macro is placed, after fill.

6. Problems met
===============

The stock tracks of the platform miss the cells' pin grid, and global
routing took 73 s on the first run. Tracks at 0.48 um by 0.42 um on Metal1
to Metal5 (``flow/tracks.tcl``) and a layer adjustment of 0.3 brought it to
8 to 13 s. The detailed router then needs 17 iterations instead of 4 to
clear its last seven markers, and takes 90 to 127 s, so four runs with
these settings took 179 s to 251 s in all.

OpenSTA gives a path's slack in seconds through ``[$path slack]``, while
``worst_slack`` gives nanoseconds. The port slacks first read 0.0000 for
that reason, and ``sta::format_time`` now converts them.

In the ngspice control language ``<`` and ``>`` redirect output, and
``$k.r`` reads a variable named ``k.r``. The deck compares with ``lt`` and
``gt``, and reads the switch gate node ``swp$k`` of the analog top rather
than the latch's inner node.
