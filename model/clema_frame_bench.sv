// Sixteen column models on shared word lines, loaded with one 16 by 16 frame by the sequencer.
`timescale 1ns/1ps
`include "clema_model_params.svh"

module clema_frame_bench;

  localparam int      COLUMNS = 16;
  localparam int      ROWS = 16;
  localparam realtime PERIOD = 5.0;
  localparam int      FLAT_CODE = 31;
  localparam real     SPREAD_LSB_V = 0.030;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  start = 1'b0;
  logic [1:0]            rate;
  logic [5*COLUMNS-1:0]  code;
  logic                  trim_we = 1'b0;
  logic [3:0]            trim_col = '0;
  logic [5:0]            trim_code = '0;
  logic                  code_ready;
  logic [31*COLUMNS-1:0] th;
  logic [15:0]           wle;
  logic [6*COLUMNS-1:0]  tc;
  logic                  busy;

  always #(PERIOD / 2) clk = ~clk;

  clema_sequencer #(.COLUMNS(COLUMNS)) sequencer (
    .clk, .rst_n, .start, .rate, .code, .trim_we, .trim_col, .trim_code,
    .code_ready, .th, .wle, .tc, .busy
  );

  // WRITE RATE
  // +rate=N picks the slot of every frame (0 and 3 five clocks, 1 four, 2 three).
  int slot_clocks;

  initial begin
    int value;
    if (!$value$plusargs("rate=%d", value))
      value = 0;
    if (value < 0 || value > 3)
      $fatal(1, "rate %0d is not 0 to 3", value);
    rate        = 2'(value);
    slot_clocks = (value == 1) ? 4 : (value == 2) ? 3 : 5;
    $display("frame rate %0d, %0d clocks a slot", value, slot_clocks);
  end

  // TRIM TABLE
  // Lines: comments starting with '#', one 'target_span_v = V', then one
  // 'seed untrimmed_span_v code trimmed_span_v' a sample. The first sixteen
  // samples give the columns' gains and codes.
  real        gain_table [COLUMNS];
  logic [5:0] code_table [COLUMNS];

  task automatic read_trim_table(input string path);
    int     file, number, samples, targets, fields;
    string  line, rest;
    real    target_v, untrimmed_v, trimmed_v, span_v [COLUMNS];
    integer seed, value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "trim table %s: cannot be opened", path);
    number  = 0;
    samples = 0;
    targets = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      if ($sscanf(line, "%s", rest) < 1 || rest.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "target_span_v = %f %s", target_v, rest) == 1) begin
        targets++;
        continue;
      end
      fields = $sscanf(line, "%d %f %d %f %s", seed, untrimmed_v, value, trimmed_v, rest);
      if (fields != 4 || $isunknown(seed) || $isunknown(value) || value < 0 || value > 63
          || !(untrimmed_v > 0.0))
        $fatal(1, "trim table %s: line %0d is not 'seed untrimmed_span_v code trimmed_span_v'",
               path, number);
      if (samples < COLUMNS) begin
        span_v[samples]     = untrimmed_v;
        code_table[samples] = value[5:0];
      end
      samples++;
    end
    $fclose(file);

    if (targets != 1 || !(target_v > 0.0))
      $fatal(1, "trim table %s: needs one positive target_span_v line, holds %0d", path, targets);
    if (samples < COLUMNS)
      $fatal(1, "trim table %s: holds %0d samples, %0d needed", path, samples, COLUMNS);
    for (int c = 0; c < COLUMNS; c++) begin
      gain_table[c] = span_v[c] / target_v;
      $display("trim column %0d gain %.6f code %0d", c, gain_table[c], code_table[c]);
    end
  endtask

  // FRAME CODES
  // Rows are paired as k and 31 - k, in opposite order in neighbouring
  // columns, and k steps by one per pair and per column. Every code is then
  // written eight times, and the k = 0 pairs put 0 and 31 on consecutive rows.
  // A flat field writes one code everywhere.
  bit flat = 1'b0;

  function automatic int frame_code(input int row, input int column);
    int pair_code;
    if (flat)
      return FLAT_CODE;
    pair_code = (row / 2 + column) % 16;
    return ((row + column) % 2) ? 31 - pair_code : pair_code;
  endfunction

  // CODE SOURCE
  logic [3:0] source_row;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      source_row <= '0;
    else if (code_ready)
      source_row <= source_row + 4'd1;

  // Icarus does not look into functions for the sensitivity, so flat is listed by hand.
  always @(source_row or flat)
    for (int c = 0; c < COLUMNS; c++)
      code[5*c +: 5] = 5'(frame_code(source_row, c));

  // COLUMN MODELS
  // All columns share the sequencer's word lines, one thermometer lane and
  // one trim code each. The gains stay nominal until the flat fields.
  real  gain [COLUMNS];
  real  stored_v [ROWS][COLUMNS];
  real  expected_v [ROWS][COLUMNS];
  real  lsb_v;
  int   lanes_read = 0;
  event read_cells;

  initial
    for (int c = 0; c < COLUMNS; c++)
      gain[c] = 1.0;

  for (genvar c = 0; c < COLUMNS; c++) begin : lanes
    clema_column_model `CLEMA_MODEL_FIT column (
      .th   (th[31*c +: 31]),
      .wle  (wle),
      .gain (gain[c]),
      .tc   (tc[6*c +: 6])
    );

    always @(read_cells) begin
      for (int r = 0; r < ROWS; r++) begin
        stored_v[r][c]   = column.read_cell(r);
        expected_v[r][c] = column.stored_level(frame_code(r, c));
      end
      if (c == 0)
        lsb_v = (column.stored_level(31) - column.stored_level(0)) / 31.0;
      lanes_read++;
    end
  end

  // STEPS
  // Every wait is bounded, so a broken sequencer ends the run instead of hanging it.
  // The bound follows the sequencer's own trim hold-off.
  task automatic wait_ready();
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < 4 * sequencer.HOLD_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    if (busy !== 1'b0)
      $fatal(1, "the sequencer stayed busy");
  endtask

  // busy falls one clock and sixteen slots after the edge that takes start.
  // The trim hold-off after reset comes before the first frame.
  task automatic write_frame();
    int clocks;
    wait_ready();
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (busy !== 1'b0 && clocks <= 1 + ROWS * slot_clocks) begin
      @(negedge clk);
      clocks++;
    end
    if (clocks != 1 + ROWS * slot_clocks)
      $fatal(1, "a frame at rate %0d took %0d clocks, not %0d", rate, clocks, 1 + ROWS * slot_clocks);
    @(negedge clk);
    lanes_read = 0;
    ->read_cells;
    wait (lanes_read == COLUMNS);
  endtask

  // Largest spread of one row's stored levels across the columns.
  function automatic real flat_spread_lsb();
    real worst, low, high;
    worst = 0.0;
    for (int r = 0; r < ROWS; r++) begin
      low  = stored_v[r][0];
      high = stored_v[r][0];
      for (int c = 1; c < COLUMNS; c++) begin
        low  = (stored_v[r][c] < low) ? stored_v[r][c] : low;
        high = (stored_v[r][c] > high) ? stored_v[r][c] : high;
      end
      worst = (high - low > worst) ? high - low : worst;
    end
    return worst / SPREAD_LSB_V;
  endfunction

  // FRAME AND FLAT FIELDS
  initial begin
    int    file;
    string path, frame_path;
    real   untrimmed_lsb, trimmed_lsb;

    if (!$value$plusargs("trim_codes=%s", path))
      path = "tests/cases/trim_codes.txt";
    read_trim_table(path);
    if (!$value$plusargs("frame=%s", frame_path))
      frame_path = "frame.txt";

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    write_frame();

    file = $fopen(frame_path, "w");
    if (file == 0)
      $fatal(1, "%s cannot be written", frame_path);
    $fdisplay(file, "# lsb_v %.7f", lsb_v);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        $fdisplay(file, "%0d %0d %0d %.7f %.7f", r, c, frame_code(r, c),
                  stored_v[r][c], expected_v[r][c]);
    $fclose(file);

    // untrimmed flat field
    flat = 1'b1;
    for (int c = 0; c < COLUMNS; c++)
      gain[c] = gain_table[c];
    write_frame();
    untrimmed_lsb = flat_spread_lsb();

    // trim codes, one a clock, then the trimmed flat field after the hold-off
    wait_ready();
    for (int c = 0; c < COLUMNS; c++) begin
      trim_we   = 1'b1;
      trim_col  = 4'(c);
      trim_code = code_table[c];
      @(negedge clk);
    end
    trim_we = 1'b0;
    @(negedge clk);
    write_frame();
    for (int c = 0; c < COLUMNS; c++)
      if (tc[6*c +: 6] !== code_table[c])
        $fatal(1, "column %0d holds trim code %0d, not %0d", c, tc[6*c +: 6], code_table[c]);
    trimmed_lsb = flat_spread_lsb();

    $display("flat_spread_untrimmed_lsb = %.4f", untrimmed_lsb);
    $display("flat_spread_trimmed_lsb = %.4f", trimmed_lsb);
    $finish;
  end

endmodule
