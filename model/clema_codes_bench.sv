// Writes codes 0 to 31 in turn into the far cell of one column model, in the slots of the linearity deck.
`timescale 1ns/1ps
`include "clema_model_params.svh"

module clema_codes_bench;

  localparam real FIRST_NS = 20.0;
  localparam real SLOT_NS  = 25.0;
  localparam real OPEN_NS  = 19.9;   // word line high, from the slot start
  localparam real READ_NS  = 24.0;   // stored value read, from the slot start
  localparam int  FAR_ROW  = 15;

  logic [30:0] th  = '0;
  logic [15:0] wle = '0;
  integer levels;

  clema_column_model `CLEMA_MODEL_FIT column (.th, .wle, .gain(1.0), .tc(6'd32));

  initial begin
    levels = $fopen("model_levels.txt", "w");
    for (int code = 0; code < 32; code++) begin
      #(FIRST_NS + code * SLOT_NS - $realtime);
      th           = 31'((64'd1 << code) - 1);
      wle[FAR_ROW] = 1'b1;
      #(OPEN_NS);
      wle[FAR_ROW] = 1'b0;
      #(READ_NS - OPEN_NS);
      $fdisplay(levels, "%0d %.7f", code, column.read_cell(FAR_ROW));
    end
    $fclose(levels);
    $finish;
  end

endmodule
