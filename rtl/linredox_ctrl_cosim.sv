// =============================================================================
// linredox_ctrl_cosim.sv    d_cosim wrapper for the conversion control
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps each vector port big-endian, so the first node of the
// instance's input list is din[7] (trim[4]) and the last is din[0] (clk).
module linredox_ctrl_cosim (
    input  logic [7:0]  din,
    output logic [14:0] dout
);

  linredox_ctrl control (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .cmp      (din[2]),
      .trim     (din[7:3]),
      .int_en   (dout[0]),
      .dem      (dout[1]),
      .ref_pos  (dout[2]),
      .ref_neg  (dout[3]),
      .strobe   (dout[4]),
      .code     (dout[12:5]),
      .valid    (dout[13]),
      .overrange(dout[14])
  );

endmodule
