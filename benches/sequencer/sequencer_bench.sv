// Self-checking testbench of the write sequencer around one column model per lane.
`timescale 1ns/1ps

module sequencer_bench #(
  parameter int COLUMNS = 1
);

  localparam realtime PERIOD = 5.0;
  localparam realtime SAMPLE_NS = 0.75 * PERIOD;   // monitor sample after the rising edge
  localparam realtime EXACT_NS = 0.0005;           // edge times agree to the ps
  localparam int      ROWS = 16;
  localparam realtime FRAME_NS = ROWS * 5 * PERIOD;  // longest frame
  localparam int      COLUMN_BITS = (COLUMNS > 1) ? $clog2(COLUMNS) : 1;
  localparam logic [6*COLUMNS-1:0] MIDDLE_TC = {COLUMNS{6'd32}};

  logic                  clk = 1'b0;
  logic                  rst_n = 1'b0;
  logic                  start = 1'b0;
  logic [1:0]            rate = 2'd0;
  logic [5*COLUMNS-1:0]  code;
  logic                  trim_we = 1'b0;
  logic [COLUMN_BITS-1:0] trim_col = '0;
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

  // SLOT TIMING
  function automatic int slot_clocks_of(input logic [1:0] value);
    case (value)
      2'd1:    return 4;
      2'd2:    return 3;
      default: return 5;
    endcase
  endfunction

  function automatic realtime open_ns_of(input logic [1:0] value);
    case (value)
      2'd1:    return 15.0;
      2'd2:    return 12.5;
      default: return 20.0;
    endcase
  endfunction

  function automatic bit same_time(input realtime a_ns, input realtime b_ns);
    return a_ns - b_ns < EXACT_NS && b_ns - a_ns < EXACT_NS;
  endfunction

  // SCOREBOARD
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("%0.3f ns FAIL %s", $realtime, what);
    end
  endfunction

  function automatic logic [31*COLUMNS-1:0] thermometer(input logic [5*COLUMNS-1:0] codes);
    logic [31*COLUMNS-1:0] bits;
    for (int c = 0; c < COLUMNS; c++)
      bits[31*c +: 31] = ~({31{1'b1}} << codes[5*c +: 5]);
    return bits;
  endfunction

  // FRAME CODES
  logic [5*COLUMNS-1:0] frame_code [ROWS];  // row r, lane c at [5*c +: 5]
  logic [31:0]          random_state = 32'h2545f491;

  function automatic logic [4:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state[4:0];
  endfunction

  function automatic void fill_constant(input logic [4:0] value);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        frame_code[r][5*c +: 5] = value;
  endfunction

  // Neighbouring lanes start on opposite codes.
  function automatic void fill_alternating(input logic [4:0] low, input logic [4:0] high);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        frame_code[r][5*c +: 5] = ((r + c) % 2) ? high : low;
  endfunction

  function automatic void fill_random(input int lowest, input int highest);
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        frame_code[r][5*c +: 5] = 5'(lowest + next_random() % (highest - lowest + 1));
  endfunction

  // CODE SOURCE
  // The frame code is on the bus only in the clock where code_ready is high.
  // At every other time the bus carries its complement, so a capture on any
  // other edge stores a wrong level.
  logic [3:0] source_row;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      source_row <= '0;
    else if (code_ready)
      source_row <= source_row + 4'd1;

  assign #0.5 code = code_ready ? frame_code[source_row] : ~frame_code[source_row];

  // COLUMN MODELS
  // The models stay untrimmed, because a trim code applied at the end of a
  // frame would move the levels that its cells are checked against.
  real cell_v [COLUMNS][ROWS];
  real level_v [COLUMNS][32];
  int  lanes_read;
  event read_cells;

  for (genvar c = 0; c < COLUMNS; c++) begin : lanes
    clema_column_model column (
      .th   (th[31*c +: 31]),
      .wle  (wle),
      .gain (1.0),
      .tc   (6'd32)
    );

    always @(read_cells) begin
      for (int r = 0; r < ROWS; r++)
        cell_v[c][r] = column.read_cell(r);
      for (int k = 0; k < 32; k++)
        level_v[c][k] = column.stored_level(k);
      lanes_read++;
    end
  end

  // EDGE TIMES
  // Every word-line transition is counted, so a glitch shows even when no
  // sample falls on it.
  realtime rise_ns [ROWS], fall_ns [ROWS];
  realtime request_ns, th_ns, tc_ns;
  int      wle_edges [ROWS];

  for (genvar r = 0; r < ROWS; r++) begin : word_lines
    always @(wle[r]) begin
      if (wle[r] === 1'b1)
        rise_ns[r] = $realtime;
      else
        fall_ns[r] = $realtime;
      wle_edges[r]++;
    end
  end

  always @(posedge code_ready) request_ns = $realtime;
  always @(th) th_ns = $realtime;
  always @(tc) tc_ns = $realtime;

  // FRAME RATE
  // The bench's own copy of the rate that the sequencer should have taken,
  // from the edge that accepts start.
  logic [1:0] frame_rate = 2'd0;

  always @(posedge clk)
    if (rst_n === 1'b1 && start === 1'b1 && busy === 1'b0)
      frame_rate <= rate;

  // OUTPUT MONITOR
  // Samples every output three quarters into the clock, after a word line
  // that closes on the falling edge has closed. A frame is taken to end one
  // clock after the first clock in it with neither a word line nor a code
  // request.
  bit                    monitor_on = 1'b0;
  bit                    frame_on, frame_closing;
  bit                    trim_waiting = 1'b0;  // a trim write waits for the frame's end
  logic [15:0]           last_wle;
  logic [31*COLUMNS-1:0] last_th, expected_th;
  logic [6*COLUMNS-1:0]  last_tc;
  logic                  last_code_ready, last_busy;
  int                    open_clocks, slot_clocks, slots, frames_started;
  int                    slot_length;  // clocks a slot in this frame
  realtime               first_open_ns, open_length_ns, edge_ns;
  string                 message;

  task automatic clear_edges();
    for (int r = 0; r < ROWS; r++)
      wle_edges[r] = 0;
  endtask

  task automatic restart_monitor();
    last_wle        = wle;
    last_th         = th;
    last_tc         = tc;
    last_code_ready = code_ready;
    last_busy       = busy;
    open_clocks     = 0;
    slot_clocks     = 0;
    slots           = 0;
    frame_on        = 1'b0;
    frame_closing   = 1'b0;
    clear_edges();
    monitor_on      = 1'b1;
  endtask

  always @(posedge clk) begin
    #(SAMPLE_NS);
    if (monitor_on)
      monitor_clock();
  end

  task automatic monitor_clock();
    edge_ns = $realtime - SAMPLE_NS;
    slot_clocks++;

    check($countones(wle) <= 1 && !$isunknown(wle),
          $sformatf("wle %b is unknown or has more than one bit set", wle));
    check(!(code_ready && last_code_ready), "code_ready high for two clocks");
    check(th == last_th || last_code_ready,
          "th changed on an edge that was not announced by code_ready");

    // frame start
    if (code_ready && !frame_on) begin
      check(!last_busy, "frame started while busy was high");
      for (int r = 0; r < ROWS; r++)
        check(wle_edges[r] == 0, $sformatf("wle[%0d] moved %0d times between frames", r, wle_edges[r]));
      clear_edges();
      frames_started++;
      slots          = 0;
      slot_length    = slot_clocks_of(frame_rate);
      open_length_ns = open_ns_of(frame_rate);
      frame_on       = 1'b1;
      frame_closing  = 1'b0;
    end

    // word line opens
    if (wle != 0 && last_wle == 0) begin
      check(last_code_ready, "word line opened without a code_ready clock before it");
      check(wle == 16'd1 << slots,
            $sformatf("slot %0d opened wle %b", slots, wle));
      if (slots == 0)
        first_open_ns = $realtime;
      else
        check(slot_clocks == slot_length,
              $sformatf("slot %0d began %0d clocks after the one before", slots, slot_clocks));

      // exact edges of the slot's start
      if (slots < ROWS) begin
        check(same_time(rise_ns[slots], edge_ns),
              $sformatf("wle[%0d] rose at %0.3f ns, not on the capture edge at %0.3f ns",
                        slots, rise_ns[slots], edge_ns));
        check(same_time(request_ns, edge_ns - PERIOD),
              $sformatf("code_ready for row %0d rose at %0.3f ns, not at %0.3f ns",
                        slots, request_ns, edge_ns - PERIOD));
        if (th !== last_th)
          check(same_time(th_ns, edge_ns),
                $sformatf("th of row %0d loaded at %0.3f ns, not at %0.3f ns", slots, th_ns, edge_ns));
        if (slots > 0)
          check(same_time(rise_ns[slots] - fall_ns[slots-1], slot_length * PERIOD - open_length_ns),
                $sformatf("wle[%0d] rose %0.3f ns after wle[%0d] fell, not %0.3f ns", slots,
                          rise_ns[slots] - fall_ns[slots-1], slots - 1,
                          slot_length * PERIOD - open_length_ns));
      end
      slots++;
      slot_clocks = 0;
      open_clocks = 0;
    end

    // word line open
    if (wle != 0) begin
      open_clocks++;
      check(wle == last_wle || last_wle == 0, "word line moved to another row while open");
      if (slots >= 1 && slots <= ROWS) begin
        expected_th = thermometer(frame_code[slots-1]);
        message = "";
        if (th !== expected_th)
          message = $sformatf("row %0d th %h, expected %h", slots - 1, th, expected_th);
        check(th === expected_th, message);
      end
    end

    // word line closes
    if (wle == 0 && last_wle != 0) begin
      check(open_clocks == slot_length - 1,
            $sformatf("row %0d open for %0d clocks", slots - 1, open_clocks));
      if (slots >= 1 && slots <= ROWS) begin
        check(same_time(fall_ns[slots-1] - rise_ns[slots-1], open_length_ns),
              $sformatf("wle[%0d] open from %0.3f to %0.3f ns, not for %0.3f ns", slots - 1,
                        rise_ns[slots-1], fall_ns[slots-1], open_length_ns));
        check(wle_edges[slots-1] == 2,
              $sformatf("wle[%0d] moved %0d times in its slot", slots - 1, wle_edges[slots-1]));
      end
      check(busy, "busy low while a word line was open");
      if (slots < ROWS)
        check(code_ready, $sformatf("no code request after row %0d", slots - 1));
      else
        check(!code_ready, "code requested after the last row");
    end

    // frame end
    if (frame_on && frame_closing) begin
      check(slots == ROWS, $sformatf("frame ended after %0d slots", slots));
      check(same_time($realtime - first_open_ns, ROWS * slot_length * PERIOD),
            $sformatf("frame took %0.3f ns from the first word line, not %0.3f ns",
                      $realtime - first_open_ns, ROWS * slot_length * PERIOD));
      for (int r = 0; r < ROWS; r++)
        check(wle_edges[r] == 2, $sformatf("wle[%0d] moved %0d times in the frame", r, wle_edges[r]));
      clear_edges();
      check(wle == 0, "word line open after the frame");
      if (trim_waiting)
        check(busy === 1'b1, "no trim hold-off after a frame with a write waiting");
      else
        check(busy === 1'b0, "busy high after a frame with no trim write waiting");
      trim_waiting = 1'b0;
      frame_on     = 1'b0;
    end else if (frame_on) begin
      check(busy === 1'b1, "busy low in a frame");
      check(tc === last_tc, "tc changed in a frame");
      frame_closing = (wle == 0 && !code_ready);
    end

    // trim hold-off
    if (tc !== last_tc)
      check(busy === 1'b1, "tc changed with no hold-off");
    if (!frame_on)
      check(wle == 0 && !code_ready, "wle or code_ready high outside a frame");

    last_wle        = wle;
    last_th         = th;
    last_tc         = tc;
    last_code_ready = code_ready;
    last_busy       = busy;
  endtask

  // STEPS
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_ready(input string what);
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < 4 * sequencer.HOLD_CLOCKS) begin
      @(negedge clk);
      clocks++;
    end
    check(busy === 1'b0, {what, ": busy never fell"});
  endtask

  // Every wait is bounded by one frame, so a sequencer that never gets there
  // counts as a failure instead of hanging the bench.
  task automatic wait_word_line(input int row, input logic level, input string what);
    fork
      wait (wle[row] === level);
      #(FRAME_NS);
    join_any
    disable fork;
    check(wle[row] === level, $sformatf("%s: wle[%0d] never went to %b", what, row, level));
  endtask

  task automatic wait_request(input int row, input string what);
    fork
      wait (code_ready === 1'b1 && source_row == row);
      #(FRAME_NS);
    join_any
    disable fork;
    check(code_ready === 1'b1 && source_row == row,
          $sformatf("%s: code for row %0d never requested", what, row));
  endtask

  int idle_clocks;  // clocks that the last wait_idle took

  task automatic wait_idle(input string frame_name);
    idle_clocks = 0;
    while (busy !== 1'b0 && idle_clocks < 2 * ROWS * 5) begin
      @(negedge clk);
      idle_clocks++;
    end
    check(busy === 1'b0, {frame_name, ": frame did not end"});
  endtask

  // Compares every cell with the settled level of its code.
  task automatic check_cells(input string frame_name);
    real lsb_v;
    lanes_read = 0;
    ->read_cells;
    wait (lanes_read == COLUMNS);
    for (int c = 0; c < COLUMNS; c++) begin
      lsb_v = (level_v[c][31] - level_v[c][0]) / 31.0;
      for (int r = 0; r < ROWS; r++) begin
        automatic int  value = frame_code[r][5*c +: 5];
        automatic real error_v = cell_v[c][r] - level_v[c][value];
        check(error_v < lsb_v / 2 && error_v > -lsb_v / 2,
              $sformatf("%s: row %0d column %0d code %0d stored %0.4f V, expected %0.4f V",
                        frame_name, r, c, value, cell_v[c][r], level_v[c][value]));
      end
    end
  endtask

  // The frame runs at the rate on the bus when it starts. busy falls on the
  // edge that ends the last slot, one clock plus sixteen slots after start.
  task automatic write_frame(input string frame_name);
    int started, clocks;
    wait_ready(frame_name);
    started = frames_started;
    clocks  = 1 + ROWS * slot_clocks_of(rate);
    pulse_start();
    check(code_ready === 1'b1 && busy === 1'b1,
          {frame_name, ": code_ready not high in the clock after start"});
    wait_idle(frame_name);
    check(idle_clocks == clocks,
          $sformatf("%s: busy fell %0d clocks after start, not %0d", frame_name, idle_clocks, clocks));
    check(frames_started == started + 1,
          $sformatf("%s: %0d frames started", frame_name, frames_started - started));
    check_cells(frame_name);
    repeat (3) @(negedge clk);
  endtask

  // TRIM STEPS
  logic [6*COLUMNS-1:0] expected_tc;

  // One write in the next clock. Outside it, trim_code carries the complement
  // and trim_col another column, so a write taken on any other edge shows.
  task automatic write_trim(input int column, input logic [5:0] value);
    @(negedge clk);
    trim_we   = 1'b1;
    trim_col  = COLUMN_BITS'(column);
    trim_code = value;
    @(negedge clk);
    trim_we   = 1'b0;
    trim_col  = COLUMN_BITS'(column + 1);
    trim_code = ~value;
  endtask

  // Holds start high from now on and counts the clock edges until busy falls.
  // start is let go in the clock where busy is first low, so no frame begins.
  task automatic hold_off(input string what);
    int clocks, started;
    clocks  = 0;
    started = frames_started;
    start   = 1'b1;
    while (busy === 1'b1 && clocks < 4 * sequencer.HOLD_CLOCKS) begin
      @(negedge clk);
      clocks++;
      check(tc === expected_tc, $sformatf("%s: tc %h in the hold-off, expected %h", what, tc, expected_tc));
    end
    start = 1'b0;
    check(clocks == sequencer.HOLD_CLOCKS,
          $sformatf("%s: busy fell %0d clocks after the change, not %0d", what, clocks, sequencer.HOLD_CLOCKS));
    check(frames_started == started, $sformatf("%s: start taken in the hold-off", what));
  endtask

  // Writes one column while idle and checks that exactly it changes on the next edge.
  // busy rises with the write already.
  task automatic apply_trim(input int column, input logic [5:0] value, input string what);
    wait_ready(what);
    write_trim(column, value);
    check(busy === 1'b1 && tc === expected_tc, {what, ": busy low or tc changed on the write's own edge"});
    expected_tc[6*column +: 6] = value;
    @(negedge clk);
    check(tc === expected_tc, $sformatf("%s: tc %h after the write, expected %h", what, tc, expected_tc));
    check(busy === 1'b1, {what, ": busy low after the write"});
    hold_off(what);
  endtask

  // Asserts rst_n between clock edges and checks the outputs before the next edge.
  // The hold-off after the release is counted with start held high.
  task automatic reset_now(input string frame_name);
    monitor_on = 1'b0;
    #1.2 rst_n = 1'b0;
    #0.3;
    check(th === '0 && wle === '0 && busy === 1'b1 && code_ready === 1'b0 && tc === MIDDLE_TC,
          {frame_name, ": outputs not cleared at once by rst_n"});
    repeat (3) begin
      @(negedge clk);
      check(th === '0 && wle === '0 && busy === 1'b1 && code_ready === 1'b0 && tc === MIDDLE_TC,
            {frame_name, ": outputs not held clear in reset"});
    end
    rst_n = 1'b1;
    restart_monitor();
    expected_tc = MIDDLE_TC;
    hold_off({frame_name, ", hold-off after reset"});
  endtask

  // WATCHDOG
  initial begin
    #(400 * FRAME_NS);
    check(1'b0, "bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  // MAIN SEQUENCE
  logic [5*COLUMNS-1:0] earlier_code [ROWS];
  logic [5:0]           trim_value;
  logic [1:0]           rate_order [8] = '{2'd0, 2'd2, 2'd1, 2'd3, 2'd2, 2'd0, 2'd1, 2'd2};
  int                   trim_column;
  string                step_name;

  initial begin
    frames_started = 0;
    repeat (3) @(negedge clk);
    check(tc === MIDDLE_TC && busy === 1'b1, "tc not 32 or busy low in reset");
    rst_n = 1'b1;
    restart_monitor();
    expected_tc = MIDDLE_TC;
    hold_off("hold-off after the first reset");

    // edge codes
    fill_constant(5'd0);             write_frame("all 0");
    fill_constant(5'd31);            write_frame("all 31");
    fill_alternating(5'd0, 5'd31);   write_frame("0 and 31 alternating");
    fill_alternating(5'd31, 5'd0);   write_frame("31 and 0 alternating");
    fill_constant(5'd1);             write_frame("all 1");
    fill_constant(5'd30);            write_frame("all 30");
    fill_constant(5'd15);            write_frame("all 15");
    fill_constant(5'd16);            write_frame("all 16");
    fill_alternating(5'd15, 5'd16);  write_frame("15 and 16 alternating");
    fill_alternating(5'd1, 5'd30);   write_frame("1 and 30 alternating");

    // random codes
    for (int f = 0; f < 8; f++) begin
      fill_random(0, 31);
      write_frame($sformatf("random %0d", f));
    end

    // start while busy
    begin
      int started;
      fill_random(0, 31);
      started = frames_started;
      pulse_start();
      wait_word_line(2, 1'b1, "start while busy");
      pulse_start();
      wait_word_line(8, 1'b1, "start while busy");
      @(negedge clk) start = 1'b1;
      repeat (12) @(negedge clk);
      start = 1'b0;

      // Start is also held over the last edge of the frame, where busy falls.
      wait_word_line(15, 1'b1, "start while busy");
      wait_word_line(15, 1'b0, "start while busy");
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      check(busy === 1'b0, "start while busy: frame did not end on time");
      wait_idle("start while busy");
      repeat (20) @(negedge clk);
      check(frames_started == started + 1,
            $sformatf("start while busy: %0d frames started", frames_started - started));
      check_cells("start while busy");
    end

    // trim write of every column
    // Codes 0 and 63 come first, and every write changes its column's code.
    for (int c = 0; c < COLUMNS; c++) begin
      apply_trim(c, (c % 2) ? 6'(64 - c) : 6'(c), $sformatf("trim write of column %0d", c));
      fill_random(0, 31);
      write_frame($sformatf("frame after the trim write of column %0d", c));
    end

    // trim writes in consecutive clocks
    // The hold-off starts again with every write applied.
    wait_ready("trim burst");
    for (int c = 0; c < COLUMNS; c++) begin
      @(negedge clk);
      trim_we   = 1'b1;
      trim_col  = COLUMN_BITS'(c);
      trim_code = 6'(17 + 3 * c);
      expected_tc[6*c +: 6] = 6'(17 + 3 * c);
    end
    @(negedge clk);
    trim_we   = 1'b0;
    trim_code = '0;
    @(negedge clk);
    check(tc === expected_tc, $sformatf("trim burst: tc %h, expected %h", tc, expected_tc));
    hold_off("trim burst");

    // trim write in a frame
    // The code must wait in the shadow register until the frame ends, and the
    // hold-off then starts from the edge that ends it.
    for (int c = 0; c < COLUMNS; c++) begin
      trim_value = 6'(60 - 5 * c);
      fill_random(0, 31);
      wait_ready("trim write in a frame");
      pulse_start();
      wait_word_line(c % ROWS, 1'b1, "trim write in a frame");
      write_trim(c, trim_value);
      trim_waiting = 1'b1;
      wait_word_line(ROWS - 1, 1'b1, "trim write in a frame");
      wait_word_line(ROWS - 1, 1'b0, "trim write in a frame");
      @(negedge clk);
      check(tc === expected_tc && busy === 1'b1,
            $sformatf("trim write in a frame, column %0d: tc %h before the frame ended", c, tc));
      @(negedge clk);
      expected_tc[6*c +: 6] = trim_value;
      check(tc === expected_tc,
            $sformatf("trim write in a frame, column %0d: tc %h at the frame's end, expected %h",
                      c, tc, expected_tc));
      check_cells($sformatf("trim write in a frame, column %0d", c));
      hold_off($sformatf("trim write in a frame, column %0d", c));
    end

    // trim write on the edge that takes start
    // start wins, so the write waits for the end of the frame.
    trim_value = 6'd45;
    fill_random(0, 31);
    wait_ready("trim write with start");
    @(negedge clk);
    trim_we   = 1'b1;
    trim_col  = '0;
    trim_code = trim_value;
    start     = 1'b1;
    @(negedge clk);
    trim_we   = 1'b0;
    trim_code = ~trim_value;
    start     = 1'b0;
    trim_waiting = 1'b1;
    check(code_ready === 1'b1 && tc === expected_tc, "trim write with start: frame not started first");
    wait_word_line(ROWS - 1, 1'b1, "trim write with start");
    wait_word_line(ROWS - 1, 1'b0, "trim write with start");
    repeat (2) @(negedge clk);
    expected_tc[5:0] = trim_value;
    check(tc === expected_tc, $sformatf("trim write with start: tc %h at the frame's end, expected %h",
                                        tc, expected_tc));
    check_cells("trim write with start");
    hold_off("trim write with start");

    // start in the clock after a trim write
    // The waiting write already holds busy high, so start is ignored and the
    // write goes out on that edge.
    trim_value = 6'd46;
    fill_random(0, 31);
    wait_ready("start after a trim write");
    write_trim(0, trim_value);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    expected_tc[5:0] = trim_value;
    check(code_ready === 1'b0 && tc === expected_tc, "start after a trim write: start taken or tc not applied");
    hold_off("start after a trim write");

    // reset with a word line open
    // Codes 1 to 30 after the reset differ from every level left in the cells
    // by the 0 frame and the aborted 31 frame, so a row that is skipped shows.
    fill_constant(5'd0);
    write_frame("all 0 before reset");
    fill_constant(5'd31);
    pulse_start();
    wait_word_line(7, 1'b1, "reset with wle[7] open");
    @(posedge clk);
    reset_now("reset with wle[7] open");
    fill_random(1, 30);
    write_frame("first frame after reset");

    // reset in a code_ready clock
    // The next frame moves every code by 15 within 1 to 30 to differ from the
    // last one and from the aborted 0 frame.
    for (int r = 0; r < ROWS; r++)
      earlier_code[r] = frame_code[r];
    fill_constant(5'd0);
    pulse_start();
    wait_request(4, "reset in the code_ready clock of row 4");
    reset_now("reset in the code_ready clock of row 4");
    for (int r = 0; r < ROWS; r++)
      for (int c = 0; c < COLUMNS; c++)
        frame_code[r][5*c +: 5] = 5'((earlier_code[r][5*c +: 5] + 14) % 30 + 1);
    write_frame("second frame after reset");

    // every rate
    // Rate 3 must run the five-clock slot of rate 0.
    for (int r = 0; r < 4; r++) begin
      rate = 2'(r);
      fill_alternating(5'd0, 5'd31);  write_frame($sformatf("rate %0d, 0 and 31 alternating", r));
      fill_alternating(5'd31, 5'd0);  write_frame($sformatf("rate %0d, 31 and 0 alternating", r));
      fill_random(0, 31);             write_frame($sformatf("rate %0d, random", r));
    end

    // rate change between frames
    // Each frame starts in the first clock after busy falls. The rate is on
    // the bus only in the start clock and unknown at every other time.
    begin
      wait_ready("rate change between frames");
      for (int f = 0; f < 8; f++) begin
        fill_random(0, 31);
        start = 1'b1;
        rate  = rate_order[f];
        @(negedge clk);
        start = 1'b0;
        rate  = 2'bx;
        wait_idle($sformatf("rate change between frames, frame %0d", f));
        check(idle_clocks == 1 + ROWS * slot_clocks_of(rate_order[f]),
              $sformatf("rate change between frames, frame %0d at rate %0d: busy fell %0d clocks after start",
                        f, rate_order[f], idle_clocks));
        check_cells($sformatf("rate change between frames, frame %0d", f));
      end
      rate = 2'd0;
    end

    // rate change during a frame
    // The frame keeps the four-clock slot it started with, whatever the bus
    // carries meanwhile and whatever start does while busy. The value on the
    // bus at the next start is taken.
    begin
      int started;
      fill_random(0, 31);
      wait_ready("rate change during a frame");
      started = frames_started;
      rate = 2'd1;
      pulse_start();
      rate = 2'd2;
      wait_word_line(3, 1'b1, "rate change during a frame");
      rate = 2'd0;
      wait_word_line(6, 1'b1, "rate change during a frame");
      rate = 2'bx;
      wait_word_line(9, 1'b1, "rate change during a frame");
      @(negedge clk) start = 1'b1;
      for (int k = 0; k < 8; k++) begin
        rate = 2'(k);
        @(negedge clk);
      end
      start = 1'b0;
      rate  = 2'd3;
      wait_word_line(12, 1'b1, "rate change during a frame");
      rate = 2'd2;
      wait_idle("rate change during a frame");
      check(same_time(rise_ns[ROWS-1] - rise_ns[0], (ROWS - 1) * 4 * PERIOD),
            $sformatf("rate change during a frame: rows 0 to 15 opened %0.3f ns apart, not %0.3f ns",
                      rise_ns[ROWS-1] - rise_ns[0], (ROWS - 1) * 4 * PERIOD));
      check(frames_started == started + 1,
            $sformatf("rate change during a frame: %0d frames started", frames_started - started));
      check_cells("rate change during a frame");
      fill_random(0, 31);
      write_frame("rate 2 taken at the start after a change during a frame");
      check(same_time(rise_ns[ROWS-1] - rise_ns[0], (ROWS - 1) * 3 * PERIOD),
            $sformatf("rate 2 after a change during a frame: rows 0 to 15 opened %0.3f ns apart",
                      rise_ns[ROWS-1] - rise_ns[0]));
    end

    // trim writes at every rate
    // A write while idle is followed by a frame at the rate, and a write in a
    // frame goes out on the edge that ends it, one slot after the last capture.
    for (int r = 0; r < 4; r++) begin
      trim_column = (5 * r + 3) % COLUMNS;
      step_name   = $sformatf("trim write in a frame at rate %0d", r);
      rate = 2'(r);
      apply_trim(trim_column, 6'(50 + 4 * r), $sformatf("trim write at rate %0d", r));
      fill_random(0, 31);
      write_frame($sformatf("frame after the trim write at rate %0d", r));

      trim_value = 6'(7 + 9 * r);
      fill_random(0, 31);
      wait_ready(step_name);
      pulse_start();
      wait_word_line(4, 1'b1, step_name);
      write_trim(trim_column, trim_value);
      trim_waiting = 1'b1;
      wait_word_line(ROWS - 1, 1'b1, step_name);
      fork
        wait (tc !== expected_tc);
        #(FRAME_NS);
      join_any
      disable fork;
      expected_tc[6*trim_column +: 6] = trim_value;
      check(tc === expected_tc, $sformatf("%s: tc %h at the frame's end, expected %h", step_name, tc, expected_tc));
      check(same_time(tc_ns, rise_ns[ROWS-1] + slot_clocks_of(2'(r)) * PERIOD),
            $sformatf("%s: tc changed at %0.3f ns, not at the frame's end at %0.3f ns", step_name, tc_ns,
                      rise_ns[ROWS-1] + slot_clocks_of(2'(r)) * PERIOD));
      @(negedge clk);
      check_cells(step_name);
      hold_off(step_name);
    end

    // reset in a falling-edge close
    // rst_n comes between the close of wle[7] and the next capture, while the
    // falling-edge mask is set.
    rate = 2'd2;
    fill_constant(5'd0);
    write_frame("all 0 at rate 2 before reset");
    fill_constant(5'd31);
    pulse_start();
    wait_word_line(7, 1'b1, "reset in the close of wle[7]");
    wait_word_line(7, 1'b0, "reset in the close of wle[7]");
    reset_now("reset in the close of wle[7]");
    fill_random(1, 30);
    write_frame("first frame at rate 2 after reset");
    rate = 2'd0;

    $display("sequencer_bench COLUMNS %0d: %0d checks, %0d frames", COLUMNS, checks, frames_started);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
