// ============================================================================
// maelin_logic_tb.sv
// Self-checking testbench for maelin_logic
// ============================================================================

`timescale 1ps / 1ps

module maelin_logic_tb;

  // ==========================================================================
  // Settings
  // ==========================================================================

  localparam int PERIOD        = 2500;
  localparam int RANDOM_CODES  = 4096;
  localparam int RANDOM_SEED   = 1473;
  localparam int MAX_MESSAGES  = 20;

  // ==========================================================================
  // Design under test
  // ==========================================================================

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [9:0]  d     = '1;
  wire  [30:0] t;
  wire  [4:0]  b;

  maelin_logic dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .D     (d),
    .T     (t),
    .B     (b)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Reference pipeline
  // ==========================================================================

  logic [9:0] stage1, stage2;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= d;
      stage2 <= stage1;
    end

  function automatic logic [30:0] thermometer(input logic [4:0] coarse);
    logic [30:0] result = '0;
    for (int i = 0; i < coarse; i++)
      result[i] = 1'b1;
    return result;
  endfunction

  // ==========================================================================
  // Checking
  // ==========================================================================

  int checks   = 0;
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_MESSAGES)
      $display("FAIL %0t ps: %s", $time, message);
  endtask

  // Compares the outputs with the reference and fails on X or Z. Reduction
  // XOR is used because Icarus 13 takes if ($isunknown(...)) as true even for
  // known values.
  task automatic check(input string phase);
    logic [30:0] t_expected;
    logic [4:0]  b_expected;
    checks++;
    t_expected = thermometer(stage2[9:5]);
    b_expected = stage2[4:0];
    if ((^{t, b}) === 1'bx)
      fail($sformatf("%s: unknown output T=%b B=%b", phase, t, b));
    else if (t !== t_expected || b !== b_expected)
      fail($sformatf("%s: code %0d gives T=%h B=%h, expected T=%h B=%h",
                     phase, stage2, t, b, t_expected, b_expected));
  endtask

  // New codes are applied and outputs are checked at the falling edge,
  // where the driver latches sample them.
  task automatic apply(input logic [9:0] code, input string phase);
    @(negedge clk);
    check(phase);
    d = code;
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  int expected_checks = 0;
  int seed            = RANDOM_SEED;

  initial begin
    // Reset with a full-scale code on D
    repeat (4) begin
      @(negedge clk);
      check("reset");
      expected_checks++;
    end

    // Release reset away from the rising edge
    rst_n = 1'b1;

    // Every code in order
    for (int code = 0; code < 1024; code++)
      apply(10'(code), "sweep");
    for (int code = 1023; code >= 0; code -= 33)
      apply(10'(code), "sweep down");
    expected_checks += 1024 + 32;

    // Random codes
    for (int n = 0; n < RANDOM_CODES; n++)
      apply(10'($random(seed)), "random");
    expected_checks += RANDOM_CODES;

    // Asynchronous reset between clock edges
    @(posedge clk);
    #(PERIOD / 5);
    rst_n = 1'b0;
    #(PERIOD / 10);
    check("asynchronous reset");
    expected_checks++;
    @(negedge clk);
    d     = 10'd1000;
    rst_n = 1'b1;

    // Flush the pipeline after reset
    repeat (3) begin
      apply(10'd517, "after reset");
      expected_checks++;
    end

    if (checks != expected_checks)
      fail($sformatf("ran %0d checks, expected %0d", checks, expected_checks));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
