// Reset test of the write sequencer: every output must be known from reset on.
`timescale 1ns/1ps

module sequencer_reset #(
  parameter int COLUMNS = 1
);

  localparam realtime PERIOD = 5.0;
  localparam int      OUTPUTS = 37 * COLUMNS + 18;
  localparam int      COLUMN_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1;

  // Registers keep the simulator's unknown start value until rst_n is asserted.
  logic                  clk = 1'b0;
  logic                  rst_n = 1'b1;
  logic                  start = 1'b0;
  logic [1:0]            rate = 'x;
  logic [5*COLUMNS-1:0]  code;
  logic                  trim_we = 1'b0;
  logic [COLUMN_BITS-1:0] trim_col = 'x;
  logic [5:0]            trim_code = 'x;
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

  // CODE SOURCE
  // The bus is unknown outside the code_ready clock.
  logic [3:0] source_row;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      source_row <= '0;
    else if (code_ready)
      source_row <= source_row + 4'd1;

  assign #0.5 code = code_ready === 1'b1 ? {COLUMNS{1'b0, source_row}} : 'x;

  // UNKNOWN OUTPUT BITS
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] ever_unknown = '0;
  int                 samples = 0;
  bit                 watching = 1'b0;

  assign outputs = {tc, busy, code_ready, wle, th};

  function automatic void sample(input string when);
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !ever_unknown[i]) begin
        ever_unknown[i] = 1'b1;
        $display("%0.3f ns output bit %0d is %b %s", $realtime, i, outputs[i], when);
      end
  endfunction

  // Both clock edges are sampled once the outputs have settled.
  always @(clk) if (watching) begin
    #0.1;
    sample("in a clock");
  end

  // STEPS
  task automatic assert_reset(input string when);
    @(posedge clk);
    #1.2 rst_n = 1'b0;
    #0.2 sample({"right after rst_n was asserted ", when});
    watching = 1'b1;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Waits out the trim hold-off, so that every start begins a frame. The rate
  // is known only in the start clock.
  task automatic pulse_start(input logic [1:0] value);
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < 4 * sequencer.HOLD_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    if (busy !== 1'b0)
      $fatal(1, "busy still not low %0d clocks after the trim hold-off began", clocks);
    @(negedge clk);
    start = 1'b1;
    rate  = value;
    @(negedge clk);
    start = 1'b0;
    rate  = 'x;
  endtask

  // The trim bus is unknown outside the write clock.
  task automatic write_trim(input int column, input logic [5:0] value);
    @(negedge clk);
    trim_we   = 1'b1;
    trim_col  = COLUMN_BITS'(column);
    trim_code = value;
    @(negedge clk);
    trim_we   = 1'b0;
    trim_col  = 'x;
    trim_code = 'x;
  endtask

  // MAIN SEQUENCE
  initial begin
    int unknown_at_start;
    repeat (4) @(posedge clk);
    #0.1;
    unknown_at_start = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_at_start++;
    $display("sequencer_reset COLUMNS %0d: %0d of %0d output bits unknown before reset",
             COLUMNS, unknown_at_start, OUTPUTS);

    assert_reset("from power-up");
    repeat (10) @(posedge clk);
    write_trim(COLUMNS - 1, 6'd63);
    pulse_start(2'd0);
    repeat (100) @(posedge clk);

    // trim writes while idle and in a frame
    write_trim(0, 6'd0);
    pulse_start(2'd2);
    repeat (20) @(posedge clk);
    write_trim(COLUMNS - 1, 6'd17);
    repeat (150) @(posedge clk);

    // every rate
    pulse_start(2'd1);
    repeat (80) @(posedge clk);
    pulse_start(2'd3);
    repeat (100) @(posedge clk);

    // reset again in the middle of a frame
    pulse_start(2'd0);
    repeat (37) @(posedge clk);
    assert_reset("in a frame");
    repeat (10) @(posedge clk);
    pulse_start(2'd1);
    repeat (100) @(posedge clk);

    // reset in the capture clock of row 12 at rate 2, with wle[11] masked
    pulse_start(2'd2);
    repeat (36) @(posedge clk);
    assert_reset("in a falling-edge close");
    repeat (10) @(posedge clk);
    pulse_start(2'd2);
    repeat (60) @(posedge clk);

    $display("sequencer_reset COLUMNS %0d: %0d samples", COLUMNS, samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
