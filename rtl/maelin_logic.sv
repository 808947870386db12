// ============================================================================
// maelin_logic.sv
// Thermometer decoder and retiming registers
// ============================================================================

// d_cosim steps Icarus in ticks of the time precision. Keep it at 1 ps, because
// a 1 ns precision delays the outputs by up to a nanosecond in co-simulation.
`timescale 1ps / 1ps

module maelin_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [30:0] T,
    output logic [4:0]  B
);

  logic [9:0]  code;
  logic [30:0] thermometer;

  // Input register
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      code <= '0;
    else
      code <= D;

  // 5-to-31 thermometer decoder
  for (genvar i = 0; i < 31; i++) begin : decode
    assign thermometer[i] = (code[9:5] > 5'(i));
  end

  // Retiming register
  // The binary bits pass through the same register as the decoded bits so
  // that both reach the driver latches with matched delay.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      T <= '0;
      B <= '0;
    end else begin
      T <= thermometer;
      B <= code[4:0];
    end

endmodule
