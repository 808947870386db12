// ============================================================================
// model_tb.sv
// Code record through the logic into the model
// ============================================================================

`timescale 1ps / 1fs

module model_tb;

  localparam real PERIOD = 2500.0;     // ps, 400 MS/s
  localparam int  RESET_CYCLES = 4;
  localparam int  FLUSH = 3;           // periods after the last code, beyond the latency

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic [9:0]  D = '0;
  logic [30:0] T;
  logic [4:0]  B;
  real         OUTP, OUTN;

  maelin_logic logic_block (.CLK(CLK), .RST_N(RST_N), .D(D), .T(T), .B(B));
  maelin_model model (.CLK(CLK), .T(T), .B(B), .OUTP(OUTP), .OUTN(OUTN));

  always #(PERIOD / 2) CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Period averages
  // --------------------------------------------------------------------------

  // The outputs hold between the model's sub-steps, so each period's
  // average is the exact integral of the held values over the period.
  real held_p, held_n, sum_p, sum_n, since;
  bit  recording = 1'b0;
  int  out_file, lines = 0;

  always @(OUTP or OUTN) begin
    sum_p += held_p * ($realtime - since);
    sum_n += held_n * ($realtime - since);
    since = $realtime;
    held_p = OUTP;
    held_n = OUTN;
  end

  always @(negedge CLK) begin
    sum_p += held_p * ($realtime - since);
    sum_n += held_n * ($realtime - since);
    since = $realtime;
    if (recording) begin
      $fwrite(out_file, "%.12e %.12e\n", sum_p / PERIOD, sum_n / PERIOD);
      lines++;
    end
    sum_p = 0.0;
    sum_n = 0.0;
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  int    codes[$];
  string code_path, out_path;

  initial begin
    int fd, code, count;

    if (!$value$plusargs("codes=%s", code_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: +codes=FILE and +out=FILE are required");
    fd = $fopen(code_path, "r");
    if (fd == 0)
      $fatal(1, "model_tb: can't open '%0s'", code_path);
    while ($fscanf(fd, "%d", code) == 1) begin
      if (code < 0 || code > 1023)
        $fatal(1, "model_tb: code %0d out of range", code);
      codes.push_back(code);
    end
    $fclose(fd);
    if (codes.size() == 0)
      $fatal(1, "model_tb: '%0s' holds no codes", code_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "model_tb: can't write '%0s'", out_path);

    held_p = 0.0;
    held_n = 0.0;
    since = 0.0;
    sum_p = 0.0;
    sum_n = 0.0;

    // Reset, then one code a period
    // Every change lands 1 ps after an edge, clear of the edge's own events.
    repeat (RESET_CYCLES) @(negedge CLK);
    #1;
    RST_N = 1'b1;
    recording = 1'b1;
    foreach (codes[n]) begin
      D = codes[n];
      @(negedge CLK);
      #1;
    end
    repeat (FLUSH) begin
      @(negedge CLK);
      #1;
    end
    $fclose(out_file);
    count = codes.size() + FLUSH;
    if (lines != count)
      $fatal(1, "model_tb: wrote %0d periods, expected %0d", lines, count);
    $display("model_tb: %0d periods", lines);
    $finish;
  end

endmodule
