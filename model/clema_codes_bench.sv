// Writes codes 0 to 31 in turn into the far cell of one column model, in the slots of the linearity deck.
`timescale 1ns/1ps
`include "clema_model_params.svh"

module clema_codes_bench;

  localparam int FAR_ROW = 15;

  logic [30:0] th  = '0;
  logic [15:0] wle = '0;
  integer levels;

  clema_column_model `CLEMA_MODEL_FIT column (.th, .wle, .gain(1.0), .tc(6'd32));

  // SLOT TIMING
  // The deck's own values unless plusargs set them, all in ns from the slot start
  // except first, the start of the first slot.
  real   slot_ns  = 25.0;
  real   first_ns = 20.0;
  real   open_ns  = 19.9;  // word line high
  real   read_ns  = 24.0;  // stored value read
  string path     = "model_levels.txt";

  task automatic take_plusargs();
    void'($value$plusargs("slot_ns=%f", slot_ns));
    void'($value$plusargs("first_ns=%f", first_ns));
    void'($value$plusargs("open_ns=%f", open_ns));
    void'($value$plusargs("read_ns=%f", read_ns));
    void'($value$plusargs("levels=%s", path));
    if (!(first_ns >= 0.0 && open_ns > 0.0 && open_ns < read_ns && read_ns < slot_ns))
      $fatal(1, "slot %.3f ns, open %.3f ns, read %.3f ns: the read must follow the close inside the slot",
             slot_ns, open_ns, read_ns);
    $display("codes slot %.3f ns, first %.3f ns, open %.3f ns, read %.3f ns", slot_ns, first_ns, open_ns, read_ns);
  endtask

  initial begin
    take_plusargs();
    levels = $fopen(path, "w");
    if (levels == 0)
      $fatal(1, "%s cannot be written", path);
    for (int code = 0; code < 32; code++) begin
      #(first_ns + code * slot_ns - $realtime);
      th           = 31'((64'd1 << code) - 1);
      wle[FAR_ROW] = 1'b1;
      #(open_ns);
      wle[FAR_ROW] = 1'b0;
      #(read_ns - open_ns);
      $fdisplay(levels, "%0d %.7f", code, column.read_cell(FAR_ROW));
    end
    $fclose(levels);
    $finish;
  end

endmodule
