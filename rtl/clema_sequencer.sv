// Write sequencer that steps the column DAC codes through sixteen word-line slots.
module clema_sequencer #(
  parameter int COLUMNS = 1
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [5*COLUMNS-1:0]   code,
  output logic                   code_ready,
  output logic [31*COLUMNS-1:0]  th,
  output logic [15:0]            wle,
  output logic                   busy
);

  localparam int SLOT_CLOCKS = 5;

  logic [2:0] phase;  // clock within the slot, 0 while the word line opens
  logic [3:0] row;    // next row to load

  // THERMOMETER DECODE
  logic [31*COLUMNS-1:0] th_next;

  always_comb begin
    for (int c = 0; c < COLUMNS; c++)
      for (int i = 0; i < 31; i++)
        th_next[31*c + i] = (code[5*c +: 5] > 5'(i));
  end

  // SLOT SEQUENCE
  // code_ready is registered, so it is raised one clock ahead of the edge
  // that captures the code. The row counter wraps to 0 after the last row,
  // which is what ends the frame.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      code_ready <= 1'b0;
      phase      <= '0;
      row        <= '0;
      wle        <= '0;
      th         <= '0;
    end else if (!busy) begin
      if (start) begin
        busy       <= 1'b1;
        code_ready <= 1'b1;
        phase      <= 3'(SLOT_CLOCKS - 1);
        row        <= '0;
      end
    end else if (phase == 3'(SLOT_CLOCKS - 1)) begin
      code_ready <= 1'b0;
      phase      <= '0;
      if (code_ready) begin
        th  <= th_next;
        wle <= 16'd1 << row;
        row <= row + 4'd1;
      end else begin
        busy <= 1'b0;
      end
    end else begin
      phase <= phase + 3'd1;
      if (phase == 3'(SLOT_CLOCKS - 2)) begin
        wle        <= '0;
        code_ready <= (row != '0);
      end
    end
  end

endmodule
