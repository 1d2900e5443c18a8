// =============================================================================
// linredox_run.sv    conversion logic driving the channel model
// =============================================================================

`timescale 1ns / 1ps

module linredox_run #(
    parameter real WE_OFFSET            = 0.0,
    parameter real WE_SLOPE             = 0.0,
    parameter real COPY_GAIN_POS_A      = 1.0,
    parameter real COPY_GAIN_POS_B      = 1.0,
    parameter real COPY_GAIN_NEG_A      = 1.0,
    parameter real COPY_GAIN_NEG_B      = 1.0,
    parameter real COPY_QUIESCENT_A     = 0.0,
    parameter real COPY_QUIESCENT_B     = 0.0,
    parameter real COPY_CONDUCTANCE     = 0.0,
    parameter real SWITCH_CHARGE        = 0.0,
    parameter real CINT                 = 4e-12,
    parameter real C_IOUT               = 0.0,
    parameter real C_REF_POS            = 0.0,
    parameter real C_REF_NEG            = 0.0,
    parameter real VDUMP                = 0.5,
    parameter real IREF_POS             = 56e-9,
    parameter real IREF_NEG             = 56e-9,
    parameter real IREF_POS_CONDUCTANCE = 0.0,
    parameter real IREF_NEG_CONDUCTANCE = 0.0,
    parameter real LEAK                 = 0.0,
    parameter real LEAK_CONDUCTANCE     = 0.0,
    parameter real VTH                  = 0.5,
    parameter real CMP_OFFSET           = 0.0,
    parameter real CMP_DELAY            = 20e-9,
    parameter real FRAME_NOISE          = 0.0,
    parameter real VDD                  = 1.2,

    // scale on every copy gain, to place the untrimmed gain
    parameter real GAIN_SCALE           = 1.0
);

  // ===========================================================================
  // Stimulus settings
  // ===========================================================================

  localparam real PERIOD = 100.0;
  localparam real RESET  = 505.0;

  int  frames;
  int  trim_code;
  int  noise_seed;
  real level_na;
  real sine_na;
  real sine_hz;

  initial begin
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "linredox_run: no +frames");
    if (frames < 1) $fatal(1, "linredox_run: +frames must be at least 1");
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 16;
    if (trim_code < 0 || trim_code > 31) $fatal(1, "linredox_run: +trim must lie in 0 to 31");
    if (!$value$plusargs("level_na=%f", level_na)) level_na = 0.0;
    if (!$value$plusargs("sine_na=%f", sine_na)) sine_na = 0.0;
    if (!$value$plusargs("sine_hz=%f", sine_hz)) sine_hz = 0.0;
    if (sine_na != 0.0 && sine_hz <= 0.0) $fatal(1, "linredox_run: +sine_na needs +sine_hz");
  end

  // ===========================================================================
  // Logic and channel
  // ===========================================================================

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [4:0] trim;
  logic       cmp, int_en, dem, ref_pos, ref_neg, strobe, valid, overrange;
  logic [7:0] code;
  real        faradaic = 0.0;

  assign trim = 5'(trim_code);

  always #(PERIOD / 2) clk = ~clk;

  linredox_ctrl logic_block (
      .clk, .rst_n, .trim, .cmp, .int_en, .dem, .ref_pos, .ref_neg, .strobe,
      .code, .valid, .overrange
  );

  linredox_model #(
      .WE_OFFSET           (WE_OFFSET),
      .WE_SLOPE            (WE_SLOPE),
      .COPY_GAIN_POS_A     (GAIN_SCALE * COPY_GAIN_POS_A),
      .COPY_GAIN_POS_B     (GAIN_SCALE * COPY_GAIN_POS_B),
      .COPY_GAIN_NEG_A     (GAIN_SCALE * COPY_GAIN_NEG_A),
      .COPY_GAIN_NEG_B     (GAIN_SCALE * COPY_GAIN_NEG_B),
      .COPY_QUIESCENT_A    (COPY_QUIESCENT_A),
      .COPY_QUIESCENT_B    (COPY_QUIESCENT_B),
      .COPY_CONDUCTANCE    (COPY_CONDUCTANCE),
      .SWITCH_CHARGE       (SWITCH_CHARGE),
      .CINT                (CINT),
      .C_IOUT              (C_IOUT),
      .C_REF_POS           (C_REF_POS),
      .C_REF_NEG           (C_REF_NEG),
      .VDUMP               (VDUMP),
      .IREF_POS            (IREF_POS),
      .IREF_NEG            (IREF_NEG),
      .IREF_POS_CONDUCTANCE(IREF_POS_CONDUCTANCE),
      .IREF_NEG_CONDUCTANCE(IREF_NEG_CONDUCTANCE),
      .LEAK                (LEAK),
      .LEAK_CONDUCTANCE    (LEAK_CONDUCTANCE),
      .VDD                 (VDD),
      .VTH                 (VTH),
      .CMP_OFFSET          (CMP_OFFSET),
      .CMP_DELAY           (CMP_DELAY),
      .FRAME_NOISE         (FRAME_NOISE)
  ) channel (
      .faradaic, .int_en, .ref_pos, .ref_neg, .dem, .strobe, .cmp
  );

  // ===========================================================================
  // Input current
  // ===========================================================================

  localparam real TWO_PI = 6.283185307179586;

  // The sine is refreshed every microsecond, a step of at most 5 pA at
  // 15 Hz and 50 nA.
  initial begin
    #0;
    faradaic = level_na * 1e-9;
    if (sine_na != 0.0)
      forever begin
        faradaic = (level_na + sine_na * $sin(TWO_PI * sine_hz * $realtime * 1e-9)) * 1e-9;
        #1000;
      end
  end

  // ===========================================================================
  // Frame records
  // ===========================================================================

  // A frame runs from one integrate start to the next. Its outputs have
  // loaded by then, and the residue on vint gives its exact code:
  //   exact = code - (vint at next start - vint at start) / step
  int  count = 0;
  bit  open = 1'b0;
  real start_time, start_vint;
  int  polarity;

  always @(posedge ref_pos) polarity = 1;
  always @(posedge ref_neg) polarity = -1;

  always @(posedge int_en) begin
    real vint_now, step, exact;
    int  value;
    vint_now = channel.voltage();
    if (open) begin
      value = $signed(code);
      step  = (polarity > 0 ? IREF_POS : IREF_NEG) * PERIOD * 1e-9 / CINT;
      exact = value - (vint_now - start_vint) / step;
      count++;
      $display("frame %0d start_us %.4f code %0d valid %0d overrange %0d exact %.4f",
               count, start_time * 1e-3, value, valid, overrange, exact);
      if (count == frames) begin
        $display("frames = %0d", count);
        $finish(0);
      end
    end
    open       = 1'b1;
    start_time = $realtime;
    start_vint = vint_now;
    polarity   = 0;
  end

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    #(RESET) rst_n = 1'b1;
    #((frames + 20) * 288 * PERIOD);
    $fatal(1, "linredox_run: %0d frames did not finish", frames);
  end

endmodule
