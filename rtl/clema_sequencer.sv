// Write sequencer that steps the column DAC codes through sixteen word-line slots.
module clema_sequencer #(
  parameter int COLUMNS = 1,
  localparam int COLUMN_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [5*COLUMNS-1:0]   code,
  input  logic                   trim_we,
  input  logic [COLUMN_BITS-1:0] trim_col,
  input  logic [5:0]             trim_code,
  output logic                   code_ready,
  output logic [31*COLUMNS-1:0]  th,
  output logic [15:0]            wle,
  output logic [6*COLUMNS-1:0]   tc,
  output logic                   busy
);

  localparam int         SLOT_CLOCKS = 5;
  localparam int         HOLD_CLOCKS = 256;  // full scale within 0.1 % of its new level 1.24 us after a code change at worst
  localparam int         HOLD_BITS = $clog2(HOLD_CLOCKS + 1);
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;

  logic [2:0] phase;   // clock within the slot, 0 while the word line opens
  logic [3:0] row;     // next row to load
  logic       frame;   // a frame is being written
  logic [HOLD_BITS-1:0] settle;  // hold-off clocks left after a trim change

  // CONTROL
  // The trim hold-off keeps busy high without a frame, so start is ignored
  // until the bias has settled. A pending trim write waits for the end of a
  // frame and then goes out on the edge that ends it. busy also covers the
  // pending write, so start never decides when it is applied and stays off
  // the wide tc enable, where it missed setup at the slow corner.
  logic accept, ending, apply;
  logic pending;

  assign busy   = frame || pending || settle != '0;
  assign accept = start && !busy;
  assign ending = frame && phase == 3'(SLOT_CLOCKS - 1) && !code_ready;
  assign apply  = pending && (!frame || ending);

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
      frame      <= 1'b0;
      code_ready <= 1'b0;
      phase      <= '0;
      row        <= '0;
      wle        <= '0;
      th         <= '0;
    end else if (!frame) begin
      if (accept) begin
        frame      <= 1'b1;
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
        frame <= 1'b0;
      end
    end else begin
      phase <= phase + 3'd1;
      if (phase == 3'(SLOT_CLOCKS - 2)) begin
        wle        <= '0;
        code_ready <= (row != '0);
      end
    end
  end

  // TRIM SHADOW
  logic [6*COLUMNS-1:0] shadow;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      shadow <= {COLUMNS{TRIM_MIDDLE}};
    else if (trim_we)
      for (int c = 0; c < COLUMNS; c++)
        if (trim_col == COLUMN_BITS'(c))
          shadow[6*c +: 6] <= trim_code;
  end

  // TRIM OUTPUT AND HOLD-OFF
  // Reset loads the full hold-off, so busy stays high from rst_n until the
  // last hold-off clock after its release. The counter takes a conditional operator,
  // not an if, so that an unknown apply in simulation makes busy unknown
  // instead of being read as false.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tc      <= {COLUMNS{TRIM_MIDDLE}};
      pending <= 1'b0;
      settle  <= HOLD_BITS'(HOLD_CLOCKS);
    end else begin
      pending <= trim_we || (pending && !apply);
      settle  <= apply ? HOLD_BITS'(HOLD_CLOCKS) : settle - HOLD_BITS'(settle != '0);
      if (apply)
        tc <= shadow;
    end
  end

endmodule
