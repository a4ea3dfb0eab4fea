// Real-number model of one Clema column for frame-level simulation.
`timescale 1ns/1ps

module clema_column_model #(
  parameter real UNIT_CURRENT_A     = 10.0e-6,   // one unit source into a short
  parameter real LOAD_OHM           = 3.0e3,     // res_high_po load
  parameter real UNIT_ROUT_OHM      = 35.0e6,    // output resistance of one steered-on unit
  parameter real SETTLE_TAU_NS      = 2.5,       // bit line and open cell, one pole
  parameter real PEDESTAL_OFFSET_V  = 2.5e-3,    // stored minus bit line, bit line at 0 V
  parameter real PEDESTAL_SLOPE     = 0.0,       // change of the pedestal per volt of bit line
  parameter real HOLD_CONDUCTANCE_S = 1.0e-13,   // closed cell to bit line
  parameter real CELL_CAPACITANCE_F = 120.0e-15, // MIM and mirror electrode
  parameter real TRIM_STEP          = 0.00268    // change of the unit current per trim code
) (
  input logic [30:0] th,
  input logic [15:0] wle,
  input real         gain,  // untrimmed full scale over the nominal
  input logic [5:0]  tc
);

  real     bit_line_v;
  real     cell_v [16];
  logic    open_row [16];
  realtime updated_ns;

  // STATIC LEVELS
  // M units of current Iu, each with output resistance Rout, into RL:
  // V = M Iu (RL || Rout/M)
  // An unknown trim code counts as the middle one, the sequencer's reset value.
  function automatic real unit_current();
    int code;
    code = $isunknown(tc) ? 32 : tc;
    return UNIT_CURRENT_A * gain * (1.0 + (code - 32) * TRIM_STEP);
  endfunction

  function automatic real level(input int units);
    return units * unit_current() * LOAD_OHM * UNIT_ROUT_OHM
           / (UNIT_ROUT_OHM + units * LOAD_OHM);
  endfunction

  function automatic real pedestal(input real closing_v);
    return PEDESTAL_OFFSET_V + PEDESTAL_SLOPE * closing_v;
  endfunction

  // Settled level of a code after its word line closes.
  function automatic real stored_level(input int code);
    return level(code) + pedestal(level(code));
  endfunction

  // SETTLING AND HOLD
  // Every cell relaxes toward the bit line: an open one with the settling
  // time constant, a closed one through its leakage, C / G.
  function automatic void advance();
    real elapsed_ns, hold_tau_ns;
    elapsed_ns  = $realtime - updated_ns;
    hold_tau_ns = CELL_CAPACITANCE_F / HOLD_CONDUCTANCE_S * 1.0e9;
    for (int row = 0; row < 16; row++)
      cell_v[row] = bit_line_v + (cell_v[row] - bit_line_v)
                    * $exp(-elapsed_ns / (open_row[row] ? SETTLE_TAU_NS : hold_tau_ns));
    updated_ns = $realtime;
  endfunction

  function automatic real read_cell(input int row);
    advance();
    return cell_v[row];
  endfunction

  initial begin
    bit_line_v = 0.0;
    updated_ns = 0.0;
    for (int row = 0; row < 16; row++) begin
      cell_v[row]   = 0.0;
      open_row[row] = 1'b0;
    end
  end

  // EVENTS
  // An unknown word line neither opens nor closes a cell.
  always @(th or wle or tc or gain) begin
    advance();
    bit_line_v = level($countones(th));
    for (int row = 0; row < 16; row++) begin
      if (open_row[row] && wle[row] === 1'b0) begin
        cell_v[row]  += pedestal(cell_v[row]);
        open_row[row] = 1'b0;
      end else if (!open_row[row] && wle[row] === 1'b1) begin
        open_row[row] = 1'b1;
      end
    end
  end

endmodule
