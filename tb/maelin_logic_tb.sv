// ============================================================================
// maelin_logic_tb.sv
// Self-checking testbench of the logic driving the model
// ============================================================================

`timescale 1ps / 1ps

module maelin_logic_tb;

  // ==========================================================================
  // Settings
  // ==========================================================================

  localparam int  PERIOD        = 2500;
  localparam int  SAMPLE_EARLY  = 50;
  localparam int  RANDOM_CODES  = 4096;
  localparam int  RANDOM_SEED   = 1473;
  localparam int  MAX_MESSAGES  = 20;
  localparam real LOAD_OHM      = 50.0;
  localparam real UNIT_A        = 8.0e-3 / 1023.0;

  localparam logic [39:0] RESET_CODES = {10'd341, 10'd682, 10'd0, 10'd1023};

  // The ideal tables carry exact units and the model settles within the
  // period, so a correct code reads within float rounding of its value. A
  // wrong code is at least one code away, and 0.25 code separates the two
  // with room for a model that settles less far.
  localparam real CODE_TOLERANCE = 0.25;

  // ==========================================================================
  // Design under test
  // ==========================================================================

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [9:0]  d     = 'x;
  wire  [30:0] t;
  wire  [4:0]  b;
  real         outp;
  real         outn;

  maelin_logic dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .D     (d),
    .T     (t),
    .B     (b)
  );

  maelin_model model (
    .CLK  (clk),
    .T    (t),
    .B    (b),
    .OUTP (outp),
    .OUTN (outn)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Reference pipeline
  // ==========================================================================

  logic [9:0] stage1, stage2, latched;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
    end else begin
      stage1 <= d;
      stage2 <= stage1;
    end

  // driver latch edge
  always @(negedge clk)
    latched <= stage2;

  function automatic logic [30:0] thermometer(input logic [4:0] coarse);
    logic [30:0] result = '0;
    for (int i = 0; i < coarse; i++)
      result[i] = 1'b1;
    return result;
  endfunction

  // ==========================================================================
  // Checking
  // ==========================================================================

  int checks        = 0;
  int model_checks  = 0;
  int model_samples = 0;
  int edge_checks   = 0;
  int failures      = 0;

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

  // Model output
  // Sampled just before each latch edge, one period after the code was
  // latched. The model starts once the first latch edge has passed.
  bit model_on = 1'b0;

  always @(negedge clk)
    model_on <= 1'b1;

  always @(posedge clk) begin
    #(PERIOD / 2 - SAMPLE_EARLY);
    if (model_on) begin
      real current, code_read;
      model_samples++;
      if (outp != outp || outn != outn)
        fail($sformatf("model output is NaN, OUTP=%f OUTN=%f", outp, outn));
      else if ((^latched) === 1'bx)
        fail($sformatf("latched code is unknown, %b", latched));
      else begin
        current   = (outn - outp) / LOAD_OHM;
        code_read = (current / UNIT_A + 1023.0) / 2.0;
        model_checks++;
        if (code_read > latched + CODE_TOLERANCE || code_read < latched - CODE_TOLERANCE)
          fail($sformatf("model reads code %.3f, expected %0d", code_read, latched));
      end
    end
  end

  // Unknowns after reset release
  // Every clock edge after the first release is watched, for the rest of
  // the run.
  bit released = 1'b0;

  always @(posedge clk or negedge clk)
    if (released) begin
      edge_checks++;
      if ((^{t, b}) === 1'bx)
        fail($sformatf("unknown after reset: T=%b B=%b", t, b));
      if (outp != outp || outn != outn)
        fail($sformatf("NaN after reset: OUTP=%f OUTN=%f", outp, outn));
    end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  int expected_checks = 0;
  int seed            = RANDOM_SEED;

  initial begin
    // Reset with D unknown, then with codes
    repeat (4) begin
      @(negedge clk);
      check("reset, D unknown");
      expected_checks++;
    end
    for (int n = 0; n < 4; n++) begin
      @(negedge clk);
      check("reset, D set");
      expected_checks++;
      d = RESET_CODES[10 * n +: 10];
    end

    // Release reset away from the rising edge
    rst_n    = 1'b1;
    released = 1'b1;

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

    // Count what ran
    // The model takes one sample a period and the edge watch two, so short
    // counts show a sampler or a watch that stopped.
    if (checks != expected_checks)
      fail($sformatf("ran %0d checks, expected %0d", checks, expected_checks));
    if (model_checks != model_samples || model_samples < expected_checks - 2)
      fail($sformatf("read the model %0d times in %0d samples, expected about %0d",
                     model_checks, model_samples, expected_checks));
    if (edge_checks < 2 * (expected_checks - 8))
      fail($sformatf("watched %0d edges after release, expected about %0d",
                     edge_checks, 2 * expected_checks));

    $display("checks = %0d", checks);
    $display("model_checks = %0d", model_checks);
    $display("edge_checks = %0d", edge_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
