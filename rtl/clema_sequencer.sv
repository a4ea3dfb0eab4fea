// Write sequencer that steps the column DAC codes through sixteen word-line slots.
module clema_sequencer #(
  parameter int COLUMNS = 1,
  localparam int COLUMN_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [1:0]             rate,   // slot length, taken with start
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

  localparam int         HOLD_CLOCKS = 128;  // full scale within 0.1 % of its new level 378 ns after a code change at worst
  localparam int         HOLD_BITS = $clog2(HOLD_CLOCKS + 1);
  localparam logic [5:0] TRIM_MIDDLE = 6'd32;

  logic [2:0]  remaining;    // clocks left in the slot, 0 in its code-request clock
  logic [2:0]  reload;       // remaining after the capture edge, slot clocks less one
  logic        late_close;   // word line closes on the falling edge of the request clock
  logic [3:0]  row;          // next row to load
  logic        frame;        // a frame is being written
  logic [15:0] row_open;     // word line raised on the capture edge
  logic [15:0] row_closing;  // row to close on the next falling edge
  logic [15:0] row_closed;   // mask of a row closed on a falling edge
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
  assign ending = frame && remaining == '0 && !code_ready;
  assign apply  = pending && (!frame || ending);

  // THERMOMETER DECODE
  logic [31*COLUMNS-1:0] th_next;

  always_comb begin
    for (int c = 0; c < COLUMNS; c++)
      for (int i = 0; i < 31; i++)
        th_next[31*c + i] = (code[5*c +: 5] > 5'(i));
  end

  // SLOT LENGTH
  // The rate is taken only with an accepted start, so a frame never mixes slots.
  function automatic logic [2:0] slot_reload(input logic [1:0] value);
    case (value)
      2'd1:    return 3'd3;  // four clocks, 50 Mcell/s
      2'd2:    return 3'd2;  // three clocks, 66.7 Mcell/s
      default: return 3'd4;  // five clocks, 40 Mcell/s
    endcase
  endfunction

  // SLOT SEQUENCE
  // code_ready is registered, so it is raised one clock ahead of the edge
  // that captures the code. The row counter wraps to 0 after the last row,
  // which is what ends the frame. In the three-clock slot the word line
  // stays up through the request clock and is cut in its middle below.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      frame       <= 1'b0;
      code_ready  <= 1'b0;
      remaining   <= '0;
      reload      <= slot_reload(2'd0);
      late_close  <= 1'b0;
      row         <= '0;
      row_open    <= '0;
      row_closing <= '0;
      th          <= '0;
    end else if (!frame) begin
      if (accept) begin
        frame      <= 1'b1;
        code_ready <= 1'b1;
        remaining  <= '0;
        reload     <= slot_reload(rate);
        late_close <= (rate == 2'd2);
        row        <= '0;
      end
    end else if (remaining == '0) begin
      code_ready  <= 1'b0;
      remaining   <= reload;
      row_closing <= '0;
      if (code_ready) begin
        th       <= th_next;
        row_open <= 16'd1 << row;
        row      <= row + 4'd1;
      end else begin
        row_open <= '0;
        frame    <= 1'b0;
      end
    end else begin
      remaining <= remaining - 3'd1;
      if (remaining == 3'd1) begin
        if (late_close)
          row_closing <= row_open;
        else
          row_open <= '0;
        code_ready <= (row != '0);
      end
    end
  end

  // FALLING-EDGE CLOSE
  // In the three-clock slot the open row is masked from the falling edge in
  // the middle of the request clock. The mask is set while row_open holds the
  // row and released one clock later, after row_open has dropped it, so the
  // two inputs of a gate never change together and wle cannot glitch.
  // The mask has no reset, because row_open already clears wle at once and
  // the mask takes the cleared row_closing on the next falling edge. A reset
  // pin would add a recovery check on the falling edge, which the 2.0 ns
  // input budget of rst_n leaves 0.5 ns to meet.
  always_ff @(negedge clk)
    row_closed <= row_closing;

  assign wle = row_open & ~row_closed;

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
