// =============================================================================
// linredox_ctrl_reset_tb.sv    unknown outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module linredox_ctrl_reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic [4:0] trim = 5'd16;
  logic       cmp = 1'b0;
  logic       int_en, dem, ref_pos, ref_neg, strobe, valid, overrange;
  logic [7:0] code;

  linredox_ctrl dut (
      .clk, .rst_n, .trim, .cmp, .int_en, .dem, .ref_pos, .ref_neg, .strobe,
      .code, .valid, .overrange
  );

  logic [14:0] outputs;
  assign outputs = {overrange, valid, code, strobe, ref_neg, ref_pos, dem, int_en};

  // bits seen unknown at any check after reset
  logic [14:0] unknown = '0;

  task automatic check();
    for (int i = 0; i < 15; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // The clock starts only after reset is asserted, so only the asynchronous
  // path can clear the registers.
  initial begin
    #10 rst_n = 1'b0;
    #5 check();
    #20 check();
    forever #(PERIOD / 2) clk = ~clk;
  end

  // checked in the middle of both clock phases, with cmp toggling
  always @(posedge clk) #25 check();
  always @(negedge clk) #25 check();
  int seed = 7;
  always @(negedge clk) cmp = $random(seed) % 2;

  initial begin
    #(10 * PERIOD + 13.0) rst_n = 1'b1;
    #(3 * 288 * PERIOD);
    $display("unknown output bits: %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
