// Sixteen column models on shared word lines, loaded with one 16 by 16 frame by the sequencer.
`timescale 1ns/1ps
`include "clema_model_params.svh"

module clema_frame_bench;

  localparam int      COLUMNS = 16;
  localparam int      ROWS = 16;
  localparam realtime PERIOD = 5.0;

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  start = 1'b0;
  logic [5*COLUMNS-1:0]  code;
  logic                  code_ready;
  logic [31*COLUMNS-1:0] th;
  logic [15:0]           wle;
  logic                  busy;

  always #(PERIOD / 2) clk = ~clk;

  clema_sequencer #(.COLUMNS(COLUMNS)) sequencer (
    .clk, .rst_n, .start, .code, .code_ready, .th, .wle, .busy
  );

  // FRAME CODES
  // Rows are paired as k and 31 - k, in opposite order in neighbouring
  // columns, and k steps by one per pair and per column. Every code is then
  // written eight times, and the k = 0 pairs put 0 and 31 on consecutive rows.
  function automatic int frame_code(input int row, input int column);
    int pair_code;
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

  always_comb
    for (int c = 0; c < COLUMNS; c++)
      code[5*c +: 5] = 5'(frame_code(source_row, c));

  // COLUMN MODELS
  // All columns share the sequencer's word lines, one thermometer lane each.
  real  stored_v [ROWS][COLUMNS];
  real  expected_v [ROWS][COLUMNS];
  real  lsb_v;
  int   lanes_read = 0;
  event read_cells;

  for (genvar c = 0; c < COLUMNS; c++) begin : lanes
    clema_column_model `CLEMA_MODEL_FIT column (
      .th  (th[31*c +: 31]),
      .wle (wle)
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

  // FRAME
  initial begin
    int clocks, file;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;

    // A frame takes 81 clocks from start; the limit only keeps a broken
    // sequencer from hanging the run.
    clocks = 0;
    while (busy !== 1'b0 && clocks < 200) begin
      @(negedge clk);
      clocks++;
    end
    @(negedge clk);

    ->read_cells;
    wait (lanes_read == COLUMNS);

    file = $fopen("frame.txt", "w");
    $fdisplay(file, "# lsb_v %.7f", lsb_v);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        $fdisplay(file, "%0d %0d %0d %.7f %.7f", r, c, frame_code(r, c),
                  stored_v[r][c], expected_v[r][c]);
    $fclose(file);
    $finish;
  end

endmodule
