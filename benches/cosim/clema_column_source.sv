// Column code source and write sequencer for mixed-signal simulation.
`timescale 1ps/1ps

// The outputs are split in three because the Icarus bridge of d_cosim passes
// at most 32 bits a port and hangs on a wider one. In the d_cosim output list
// they read as one vector, busy first and tc[0] last.
module clema_column_source (
  input  logic [1:0]  in,           // {rst_n, clk}
  output logic [17:0] control,      // {busy, code_ready, wle[15:0]}
  output logic [30:0] thermometer,  // th[30:0]
  output logic [5:0]  tc            // column 0 trim code
);

  logic clk, rst_n;
  logic code_ready, busy;
  logic [4:0]  code;
  logic [30:0] th;
  logic [15:0] wle;

  assign {rst_n, clk} = in;
  assign control = {busy, code_ready, wle};
  assign thermometer = th;

  // FRAME CODES
  // row 0 first; both end codes and full-scale steps are in the frame
  logic [4:0] frame [16];
  assign frame = '{5'd0, 5'd31, 5'd0, 5'd31, 5'd16, 5'd15, 5'd1, 5'd30,
                   5'd8, 5'd23, 5'd4, 5'd27, 5'd2, 5'd29, 5'd12, 5'd19};

  // REGISTERED SOURCE
  logic [3:0] row;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row  <= '0;
      code <= frame[0];
    end else if (code_ready) begin
      row  <= row + 4'd1;
      code <= frame[row + 4'd1];
    end
  end

  // TRIM WRITE AND START
  // Code 0 is written in the first clock after reset. It is the larger step
  // from the middle (-8.6 % against +8.3 % for code 63), and it lowers the
  // unit current, so the LSB that the frame is judged by is the narrowest.
  // The same frame is then written at 40, 66.7 and 50 Mcell/s, each frame
  // started GAP_CLOCKS after the one before has ended, so the bench can read
  // every cell between frames.
  localparam logic [5:0] TRIM_CODE = 6'd0;
  localparam int         FRAMES = 3;
  localparam int         GAP_CLOCKS = 4;
  localparam logic [5:0] RATES = {2'd1, 2'd2, 2'd0};  // frame k at [2*k +: 2]

  logic       written;
  logic [1:0] started;   // frames started so far
  logic [2:0] idle;      // clocks since busy fell
  logic       trim_we, start;
  logic [1:0] rate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      written <= 1'b0;
      started <= '0;
      idle    <= '0;
    end else begin
      written <= 1'b1;
      idle    <= (busy || start) ? '0 : idle + 3'(idle != 3'(GAP_CLOCKS));
      if (start)
        started <= started + 2'd1;
    end
  end

  assign trim_we = !written;
  assign start   = written && !busy && started < 2'(FRAMES)
                   && (started == '0 || idle == 3'(GAP_CLOCKS));
  assign rate    = RATES[2*started +: 2];

  clema_sequencer sequencer (
    .clk, .rst_n, .start, .rate, .code, .trim_we, .trim_col(1'b0), .trim_code(TRIM_CODE),
    .code_ready, .th, .wle, .tc, .busy
  );

endmodule
