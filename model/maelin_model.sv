// ============================================================================
// maelin_model.sv
// Real-number model of the array and output nodes
// ============================================================================

`timescale 1ps / 1fs

module maelin_model #(parameter string TABLES = "") (
    input  logic        CLK,
    input  logic [30:0] T,
    input  logic [4:0]  B,
    output real         OUTP,
    output real         OUTN
);

  // --------------------------------------------------------------------------
  // Loads, solver and table limits
  // --------------------------------------------------------------------------

  localparam real LOAD_OHM     = 50.0;
  localparam real LOAD_FARAD   = 1.0e-12;
  localparam int  STEPS        = 64;        // sub-steps of a conversion period
  localparam real FIRST_PERIOD = 2500.0;    // ps, until two latch edges are seen
  localparam int  MSB_CELLS    = 31;
  localparam int  GROUPS       = 32;        // 0 to 31 cells or binary codes at an output
  localparam int  CELL_TABLES  = 12;
  localparam int  MAX_VOLTS    = 256;
  localparam int  MAX_OTHERS   = 32;
  localparam int  MAX_POINTS   = MAX_VOLTS * MAX_OTHERS;
  localparam int  DC_PASSES    = 200;
  localparam real DC_TOLERANCE = 1.0e-10;   // V

  // --------------------------------------------------------------------------
  // Tables
  // --------------------------------------------------------------------------

  real vdd, wire_farad;
  real volt_first, volt_step, other_first, other_step;
  int  volt_count, other_count;

  // cell tables in file order
  real cell_amps   [CELL_TABLES][MAX_POINTS];
  real cell_siemens[CELL_TABLES][MAX_POINTS];
  real cell_farads [CELL_TABLES][MAX_VOLTS];

  // Grouped cells. unary_*[m] holds the 31 MSB cells, lin units included,
  // with m of them steered to the output; binary_*[b] the five binary cells
  // with code b steered to it. The other output sees index 31 - m and 31 - b.
  real unary_amps    [GROUPS][MAX_POINTS];
  real unary_siemens [GROUPS][MAX_POINTS];
  real unary_farads  [GROUPS][MAX_VOLTS];
  real binary_amps   [GROUPS][MAX_POINTS];
  real binary_siemens[GROUPS][MAX_POINTS];
  real binary_farads [GROUPS][MAX_VOLTS];

  function automatic string table_name(input int t);
    string sides[2];
    sides[0] = "on";
    sides[1] = "off";
    case (t / 2)
      0:       return {"msb_", sides[t % 2]};
      default: return $sformatf("bin%0d_%0s", t / 2 - 1, sides[t % 2]);
    endcase
  endfunction

  task automatic expect_word(input int fd, input string want);
    string word;
    if ($fscanf(fd, "%s", word) != 1 || word != want)
      $fatal(1, "maelin_model: table file has '%0s' where '%0s' belongs", word, want);
  endtask

  task automatic read_number(input int fd, input string what, output real value);
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "maelin_model: table file lacks a number for %0s", what);
  endtask

  task automatic read_tables(input string path);
    int    fd, count;
    string word;
    real   value;

    // Array elements go through a local, because Icarus 13 crashes on an
    // array element passed as a task's output.
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "maelin_model: can't open table file '%0s'", path);

    // Header
    expect_word(fd, "maelin_model_tables");
    expect_word(fd, "corner");
    void'($fscanf(fd, "%s", word));
    expect_word(fd, "range");
    void'($fscanf(fd, "%s", word));
    expect_word(fd, "vdd");
    read_number(fd, "vdd", vdd);
    expect_word(fd, "wire_capacitance");
    read_number(fd, "wire_capacitance", wire_farad);
    expect_word(fd, "volts");
    if ($fscanf(fd, "%d", volt_count) != 1) $fatal(1, "maelin_model: no voltage count");
    read_number(fd, "first voltage", volt_first);
    read_number(fd, "voltage step", volt_step);
    expect_word(fd, "others");
    if ($fscanf(fd, "%d", other_count) != 1) $fatal(1, "maelin_model: no other-output count");
    read_number(fd, "first other voltage", other_first);
    read_number(fd, "other voltage step", other_step);
    if (volt_count < 3 || volt_count > MAX_VOLTS || other_count < 2 || other_count > MAX_OTHERS
        || volt_step <= 0.0 || other_step <= 0.0)
      $fatal(1, "maelin_model: grid %0d x %0d, step %g, %g V is outside the model's limits",
             volt_count, other_count, volt_step, other_step);

    // Cells
    count = volt_count * other_count;
    for (int t = 0; t < CELL_TABLES; t++) begin
      expect_word(fd, "table");
      expect_word(fd, table_name(t));
      for (int p = 0; p < count; p++) begin
        read_number(fd, table_name(t), value);
        cell_amps[t][p] = value;
      end
      for (int p = 0; p < count; p++) begin
        read_number(fd, table_name(t), value);
        cell_siemens[t][p] = value;
      end
      for (int p = 0; p < volt_count; p++) begin
        read_number(fd, table_name(t), value);
        cell_farads[t][p] = value;
      end
    end
    expect_word(fd, "end");
    $fclose(fd);
  endtask

  // table index of bit k of the binary cells, on or off
  function automatic int binary_table(input int bit_index, input bit on);
    return 2 + 2 * bit_index + (on ? 0 : 1);
  endfunction

  task automatic group_cells();
    int count;
    real weight_on, weight_off;

    count = volt_count * other_count;
    for (int m = 0; m < GROUPS; m++) begin
      for (int p = 0; p < count; p++) begin
        unary_amps[m][p]    = m * cell_amps[0][p] + (MSB_CELLS - m) * cell_amps[1][p];
        unary_siemens[m][p] = m * cell_siemens[0][p] + (MSB_CELLS - m) * cell_siemens[1][p];
      end
      for (int p = 0; p < volt_count; p++)
        unary_farads[m][p] = m * cell_farads[0][p] + (MSB_CELLS - m) * cell_farads[1][p];
    end

    for (int b = 0; b < GROUPS; b++) begin
      for (int p = 0; p < count; p++) begin
        binary_amps[b][p] = 0.0;
        binary_siemens[b][p] = 0.0;
      end
      for (int p = 0; p < volt_count; p++) binary_farads[b][p] = 0.0;
      for (int k = 0; k < 5; k++) begin
        int t;
        t = binary_table(k, b[k]);
        for (int p = 0; p < count; p++) begin
          binary_amps[b][p]    += cell_amps[t][p];
          binary_siemens[b][p] += cell_siemens[t][p];
        end
        for (int p = 0; p < volt_count; p++) binary_farads[b][p] += cell_farads[t][p];
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Node equations
  // --------------------------------------------------------------------------

  // Current sunk by the array at one output, its slope and the cells'
  // capacitance, with m MSB cells and binary code b steered to that output.
  // The current is bilinear in the output's own voltage and the other's.
  task automatic array_at(input int m, input int b, input real v, input real other,
                          output real amps, output real siemens, output real farads);
    real x, y, t, u;
    int  i, j, p;

    x = (v - volt_first) / volt_step;
    y = (other - other_first) / other_step;
    if (!(x >= 0.0 && x <= volt_count - 1 && y >= 0.0 && y <= other_count - 1))
      $fatal(1, "maelin_model: output at %.4f V with the other at %.4f V is outside the tables", v, other);
    i = $rtoi(x);
    j = $rtoi(y);
    if (i > volt_count - 2) i = volt_count - 2;
    if (j > other_count - 2) j = other_count - 2;
    t = x - i;
    u = y - j;
    p = j * volt_count + i;

    amps = (1.0 - u) * ((1.0 - t) * (unary_amps[m][p] + binary_amps[b][p])
                        + t * (unary_amps[m][p + 1] + binary_amps[b][p + 1]))
         + u * ((1.0 - t) * (unary_amps[m][p + volt_count] + binary_amps[b][p + volt_count])
                + t * (unary_amps[m][p + volt_count + 1] + binary_amps[b][p + volt_count + 1]));
    siemens = (1.0 - u) * ((1.0 - t) * (unary_siemens[m][p] + binary_siemens[b][p])
                           + t * (unary_siemens[m][p + 1] + binary_siemens[b][p + 1]))
            + u * ((1.0 - t) * (unary_siemens[m][p + volt_count] + binary_siemens[b][p + volt_count])
                   + t * (unary_siemens[m][p + volt_count + 1] + binary_siemens[b][p + volt_count + 1]));
    farads = (1.0 - t) * (unary_farads[m][i] + binary_farads[b][i])
           + t * (unary_farads[m][i + 1] + binary_farads[b][i + 1]);
  endtask

  // One linearized backward-Euler step of both nodes over h seconds:
  //   C(V) dV/dt = (VDD - V) / R - I(V, V_other)
  //   (C / h + 1 / R + G) dV = (VDD - V) / R - I
  // h of zero drops C / h, which makes it a Newton step of the DC solution.
  int  msb_on, bin_code;
  real step_moved;

  task automatic advance(input real h);
    real amps_p, siemens_p, farads_p, amps_n, siemens_n, farads_n;
    real drive_p, drive_n, charge_p, charge_n, next_p, next_n;

    array_at(msb_on, bin_code, OUTP, OUTN, amps_p, siemens_p, farads_p);
    array_at(MSB_CELLS - msb_on, GROUPS - 1 - bin_code, OUTN, OUTP, amps_n, siemens_n, farads_n);
    drive_p = (vdd - OUTP) / LOAD_OHM - amps_p;
    drive_n = (vdd - OUTN) / LOAD_OHM - amps_n;
    charge_p = (h > 0.0) ? (LOAD_FARAD + wire_farad + farads_p) / h : 0.0;
    charge_n = (h > 0.0) ? (LOAD_FARAD + wire_farad + farads_n) / h : 0.0;
    next_p = OUTP + drive_p / (charge_p + 1.0 / LOAD_OHM + siemens_p);
    next_n = OUTN + drive_n / (charge_n + 1.0 / LOAD_OHM + siemens_n);
    step_moved = (next_p > OUTP ? next_p - OUTP : OUTP - next_p)
               + (next_n > OUTN ? next_n - OUTN : OUTN - next_n);
    OUTP = next_p;
    OUTN = next_n;
  endtask

  task automatic solve_dc();
    int pass;
    pass = 0;
    step_moved = 1.0;
    while (step_moved > DC_TOLERANCE) begin
      if (pass == DC_PASSES)
        $fatal(1, "maelin_model: DC solution still moves %g V after %0d passes", step_moved, DC_PASSES);
      advance(0.0);
      pass++;
    end
  endtask

  // --------------------------------------------------------------------------
  // Start
  // --------------------------------------------------------------------------

  initial begin
    string path;
    path = TABLES;
    void'($value$plusargs("tables=%s", path));
    if (path == "")
      $fatal(1, "maelin_model: no table file, set TABLES or +tables=PATH");
    read_tables(path);
    group_cells();

    // Code 0 at rest until the first latch edge
    msb_on = 0;
    bin_code = 0;
    OUTP = other_first + 0.5 * other_step * (other_count - 1);
    OUTN = OUTP;
    solve_dc();
  end

  // --------------------------------------------------------------------------
  // Latch edge and sub-steps
  // --------------------------------------------------------------------------

  // The sub-steps of each period run in a forked loop that the next edge
  // ends, so a clock that speeds up can't slip an edge past the model. The
  // step that closes a period covers whatever time is left to the edge.
  real last_step, last_edge, step;
  int  edges = 0;

  always @(negedge CLK) begin
    real now;

    disable fork;
    now = $realtime;
    if (edges > 0 && now > last_step)
      advance((now - last_step) * 1.0e-12);

    if ($isunknown(T) || $isunknown(B))
      $error("maelin_model: unknown bit at the latch edge (T %b, B %b), previous code kept", T, B);
    else begin
      msb_on = $countones(T);
      bin_code = B;
    end

    step = ((edges > 0) ? now - last_edge : FIRST_PERIOD) / STEPS;
    last_edge = now;
    last_step = now;
    edges++;

    fork
      for (int k = 1; k < STEPS; k++) begin
        #(step);
        advance(step * 1.0e-12);
        last_step = $realtime;
      end
    join_none
  end

endmodule
