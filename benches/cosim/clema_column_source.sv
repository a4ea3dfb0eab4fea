// Column code source and write sequencer for mixed-signal simulation.
`timescale 1ps/1ps

// The outputs are split in two because the Icarus bridge of d_cosim passes at
// most 32 bits a port and hangs on a wider one. In the d_cosim output list they
// read as one vector, busy first and th[0] last.
module clema_column_source (
  input  logic [2:0]  in,           // {start, rst_n, clk}
  output logic [17:0] control,      // {busy, code_ready, wle[15:0]}
  output logic [30:0] thermometer   // th[30:0]
);

  logic clk, rst_n, start;
  logic code_ready, busy;
  logic [4:0]  code;
  logic [30:0] th;
  logic [15:0] wle;

  assign {start, rst_n, clk} = in;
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

  clema_sequencer sequencer (
    .clk, .rst_n, .start, .code, .code_ready, .th, .wle, .busy
  );

endmodule
