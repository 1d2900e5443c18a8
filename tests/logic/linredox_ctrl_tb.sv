// =============================================================================
// linredox_ctrl_tb.sv    self-checking bench of the conversion control
// =============================================================================

`timescale 1ns / 1ps

module linredox_ctrl_tb;

  // ===========================================================================
  // Channel
  // ===========================================================================

  localparam real PERIOD     = 100.0;
  localparam real GAIN       = 0.995;
  localparam real IREF_POS   = 56e-9;
  localparam real IREF_NEG   = 55.6e-9;
  localparam real CINT       = 4e-12;
  localparam real CMP_OFFSET = 1.5e-3;
  localparam real CMP_DELAY  = 30e-9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd16;
  logic       cmp, int_en, dem, ref_pos, ref_neg, strobe, valid, overrange;
  logic [7:0] code;
  real        faradaic = 0.0;

  linredox_ctrl dut (
      .clk, .rst_n, .trim, .cmp, .int_en, .dem, .ref_pos, .ref_neg, .strobe,
      .code, .valid, .overrange
  );

  linredox_model #(
      .CDL            (0.0),
      .RCT            (1e30),
      .COPY_GAIN_POS_A(GAIN),
      .COPY_GAIN_POS_B(GAIN),
      .COPY_GAIN_NEG_A(GAIN),
      .COPY_GAIN_NEG_B(GAIN),
      .IREF_POS     (IREF_POS),
      .IREF_NEG     (IREF_NEG),
      .CINT         (CINT),
      .CMP_OFFSET   (CMP_OFFSET),
      .CMP_DELAY    (CMP_DELAY),
      .VINT_START   (0.0)
  ) channel (
      .faradaic,
      .int_en, .ref_pos, .ref_neg, .dem, .strobe, .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t ns: %s", $time, message);
  endtask

  // ===========================================================================
  // Scenarios
  // ===========================================================================

  localparam int STEPS = 17;

  // frames, trim, input current in nA
  int  step_frames [STEPS] = '{6, 8, 8, 8, 8, 8, 8, 8, 8, 6, 6, 3, 3, 8, 2, 8, 6};
  int  step_trim   [STEPS] = '{16, 16, 16, 17, 17, 17, 17, 17, 17, 0, 31, 16, 16, 16, 16, 17, 16};
  real step_na     [STEPS] = '{0.0, 50.0, -50.0, 1.0, -1.0, 0.0, 20.0, -20.0, 50.0,
                               40.0, -40.0, 65.0, 70.0, 20.0, -70.0, -1.0, 0.0};

  int  step_index = 0;
  int  step_count = 0;
  bit  finished = 1'b0;

  // ===========================================================================
  // Frame records
  // ===========================================================================

  bit  frame_open = 1'b0;
  bit  previous_exists = 1'b0;
  bit  previous_ok = 1'b0;
  int  previous_sign = 0;
  real frame_current, next_current = 0.0;
  int  frame_trim, next_trim = 16;
  int  frame_length;
  int  frame_step, next_step = 0;
  real frame_start, frame_vint, dem_rise;

  // per scenario means
  real code_sum [STEPS];
  real ideal_of [STEPS];
  int  valid_frames [STEPS];

  function automatic real ideal_code(input real current, input int length);
    if (current >= 0.0) return GAIN * current * length / IREF_POS;
    else return GAIN * current * length / IREF_NEG;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic close_frame();
    real ideal, step_volts, exact, bound, vint_end;
    int  signed_code, sign;
    bit  ok, clear_fail, expect_valid;

    vint_end    = channel.voltage();
    signed_code = $signed(code);
    sign        = signed_code > 0 ? 1 : -1;
    ideal       = ideal_code(frame_current, frame_length);
    ok          = magnitude(ideal) < 125.0;
    clear_fail  = magnitude(ideal) > 129.0;
    expect_valid = ok && previous_ok && previous_exists;

    if (valid === overrange)
      fail($sformatf("valid %b and overrange %b", valid, overrange));

    if (expect_valid) begin
      step_volts = (signed_code > 0 ? IREF_POS : IREF_NEG) * PERIOD * 1e-9 / CINT;
      exact = signed_code - (vint_end - frame_vint) / step_volts;
      bound = (sign == previous_sign) ? 1.0 : 3.0;
      if (valid !== 1'b1)
        fail($sformatf("%0.1f nA N=%0d: frame not valid", frame_current * 1e9, frame_length));
      else if (magnitude(signed_code - ideal) >= bound)
        fail($sformatf("%0.1f nA N=%0d: code %0d, ideal %0.2f", frame_current * 1e9,
                       frame_length, signed_code, ideal));
      else if (magnitude(exact - ideal) > 0.01)
        fail($sformatf("%0.1f nA N=%0d: corrected code %0.3f, ideal %0.3f",
                       frame_current * 1e9, frame_length, exact, ideal));
      else begin
        code_sum[frame_step]      = code_sum[frame_step] + real'(signed_code);
        ideal_of[frame_step]      = ideal;
        valid_frames[frame_step] += 1;
      end
    end else if (clear_fail || !previous_ok || !previous_exists) begin
      if (valid !== 1'b0 || overrange !== 1'b1)
        fail($sformatf("%0.1f nA N=%0d: valid %b overrange %b, expected an overrange frame",
                       frame_current * 1e9, frame_length, valid, overrange));
      if (clear_fail && signed_code != (ideal > 0.0 ? 127 : -127))
        fail($sformatf("%0.1f nA: over-range code %0d", frame_current * 1e9, signed_code));
    end

    $display("frame %6.1f nA  N=%0d  code %4d  valid %b  overrange %b  ideal %7.2f",
             frame_current * 1e9, frame_length, signed_code, valid, overrange, ideal);

    previous_exists = 1'b1;
    previous_ok     = ok && !clear_fail;
    previous_sign   = sign;
  endtask

  // ===========================================================================
  // Frame start and end of integration
  // ===========================================================================

  always @(posedge int_en) begin
    if (frame_open) close_frame();
    frame_open    = 1'b1;
    frame_start   = $realtime;
    frame_vint    = channel.voltage();
    frame_current = next_current;
    frame_trim    = next_trim;
    frame_step    = next_step;
    #1;
    if (dem !== 1'b0) fail("dem did not fall with the first integrate cycle");
  end

  always @(posedge dem) dem_rise = $realtime;

  // Inputs change here, after integration, so the next frame sees them whole.
  always @(negedge int_en) if (frame_open) begin
    frame_length = $rtoi(($realtime - frame_start) / PERIOD + 0.5);
    if (frame_length != 112 + frame_trim)
      fail($sformatf("integration of %0d cycles at trim %0d", frame_length, frame_trim));
    if (magnitude(dem_rise - frame_start - frame_length * PERIOD / 2.0) > 2.0)
      fail($sformatf("dem rose %0.1f ns after integration start at N=%0d",
                     dem_rise - frame_start, frame_length));

    if (!finished) begin
      step_count++;
      if (step_count >= step_frames[step_index]) begin
        step_count = 0;
        step_index++;
      end
      if (step_index >= STEPS) finished = 1'b1;
      else begin
        next_step    = step_index;
        next_current = step_na[step_index] * 1e-9;
        next_trim    = step_trim[step_index];
        trim         = 5'(step_trim[step_index]);
        faradaic = next_current;
      end
    end
  end

  // ===========================================================================
  // Protocol
  // ===========================================================================

  real last_rise = 0.0, last_fall = 0.0;
  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(ref_pos or ref_neg or int_en) begin
    if (rst_n === 1'b1 && ($realtime - last_rise > 5.0 || clk !== 1'b1))
      fail("int_en or a reference switched away from the rising clock edge");
    if (ref_pos === 1'b1 && ref_neg === 1'b1)
      fail("both references connected");
    if (int_en === 1'b1 && (ref_pos === 1'b1 || ref_neg === 1'b1))
      fail("a reference connected during integration");
  end

  always @(posedge strobe) begin
    if ($realtime - last_fall > 5.0 || clk !== 1'b0)
      fail("strobe rose away from the falling clock edge");
  end

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    for (int i = 0; i < STEPS; i++) begin
      code_sum[i] = 0.0;
      ideal_of[i] = 0.0;
      valid_frames[i] = 0;
    end
    next_current = step_na[0] * 1e-9;
    faradaic = next_current;

    #(10 * PERIOD + 13.0) rst_n = 1'b1;

    fork
      wait (finished);
      #(200 * 288 * PERIOD) fail("bench timed out");
    join_any
    @(posedge int_en);
    #(PERIOD);

    // Scenario means
    for (int i = 0; i < STEPS; i++) begin
      real mean;
      if (valid_frames[i] >= 4) begin
        mean = code_sum[i] / valid_frames[i];
        $display("mean %6.1f nA  trim %2d  frames %0d  mean %8.3f  ideal %8.3f",
                 step_na[i], step_trim[i], valid_frames[i], mean, ideal_of[i]);
        if (magnitude(mean - ideal_of[i]) > 3.0 / valid_frames[i])
          fail($sformatf("%0.1f nA: mean code %0.3f, ideal %0.3f", step_na[i], mean, ideal_of[i]));
      end else if (magnitude(step_na[i]) < 60.0) begin
        fail($sformatf("%0.1f nA: only %0d valid frames", step_na[i], valid_frames[i]));
      end
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
