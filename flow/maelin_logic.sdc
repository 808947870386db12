# =============================================================================
# maelin_logic.sdc  Logic timing at 400 MHz
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name CLK -period 2.5 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

set inputs [get_ports {D[*] RST_N}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# D and RST_N come from registers on CLK outside the macro, which keep 40 %
# of the period for themselves and their wiring.
set_input_delay -clock CLK -max 1.0 $inputs
set_input_delay -clock CLK -min 0.1 $inputs

# -----------------------------------------------------------------------------
# Driver latch window
# -----------------------------------------------------------------------------

set outputs [get_ports {T[*] B[*]}]

# One latch input through its open transmission gate, and its wire (estimate)
set_load 0.015 $outputs

# CLK through clkbuf to the latch clock pins, rising, and the latch's hold
# time after that edge. Both come from the schematic deck benches/clk_latch.sp
# at ff_hot (make latch-window, figures clkbuf_delay_ns and latch_hold_ns).
# The hold time is negative because the latch's input gate shuts before its
# clock reaches 50 %.
set latch_clock_delay  0.114
set latch_hold        -0.022

# T and B must settle before the latches open on the falling edge of CLK.
# The clock buffer delays that edge at the latches, which is left as margin.
set_output_delay -clock CLK -clock_fall -max 0.0 $outputs

# T and B must hold until the latches have closed after the rising edge.
set_output_delay -clock CLK -min -add_delay [expr {-($latch_clock_delay + $latch_hold)}] $outputs
