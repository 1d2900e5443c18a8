// =============================================================================
// linredox_model.sv    real-number model of the conversion channel
// =============================================================================

`timescale 1ns / 1ps

module linredox_model #(
    parameter real CONVEYOR_GAIN = 1.0,
    parameter real IREF_POS      = 56e-9,
    parameter real IREF_NEG      = 56e-9,
    parameter real CINT          = 4e-12,
    parameter real VTH           = 0.5,
    parameter real CMP_OFFSET    = 0.0,
    parameter real CMP_DELAY     = 20e-9,
    parameter real VINT_START    = 0.0,
    parameter real VINT_MIN      = 0.0,
    parameter real VINT_MAX      = 1.2
) (
    input  logic int_en,
    input  logic ref_pos,
    input  logic ref_neg,
    input  logic dem,
    input  logic strobe,
    output logic cmp
);

  // ===========================================================================
  // Integrator
  // ===========================================================================

  real vint;
  real input_current;
  real net_current;
  real last_time;

  initial begin
    vint          = VINT_START;
    input_current = 0.0;
    net_current   = 0.0;
    last_time     = 0.0;
    cmp           = 1'b0;
  end

  // seconds
  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // A positive input current is sunk from vint through the conveyor.
  task automatic advance();
    real elapsed;
    elapsed   = now() - last_time;
    last_time = now();
    vint      = vint + net_current * elapsed / CINT;
    if (vint < VINT_MIN) vint = VINT_MIN;
    if (vint > VINT_MAX) vint = VINT_MAX;
    net_current = (ref_pos === 1'b1 ? IREF_POS : 0.0)
                - (ref_neg === 1'b1 ? IREF_NEG : 0.0)
                - (int_en === 1'b1 ? CONVEYOR_GAIN * input_current : 0.0);
  endtask

  task automatic set_current(input real current);
    advance();
    input_current = current;
    advance();
  endtask

  function automatic real voltage();
    return vint + net_current * (now() - last_time) / CINT;
  endfunction

  always @(int_en or ref_pos or ref_neg) advance();

  // ===========================================================================
  // Comparator
  // ===========================================================================

  // Latched on the strobe's rising edge, with the decision after CMP_DELAY.
  always @(posedge strobe) begin
    logic decision;
    decision = (voltage() > VTH + CMP_OFFSET);
    #(CMP_DELAY * 1e9) cmp = decision;
  end

endmodule
