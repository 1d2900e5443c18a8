// =============================================================================
// linredox_ctrl.sv    dual-slope conversion control
// =============================================================================

`timescale 1ns / 1ps

module linredox_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  logic       cmp,
    output logic       int_en,
    output logic       dem,
    output logic       ref_pos,
    output logic       ref_neg,
    output logic       strobe,
    output logic [7:0] code,
    output logic       valid,
    output logic       overrange
);

  // ===========================================================================
  // Frame timing
  // ===========================================================================

  localparam int FRAME_CYCLES  = 288;
  localparam int BASE_LENGTH   = 112;
  localparam int COUNT_LIMIT   = 127;
  localparam int ACQUIRE_LIMIT = 512;

  // The last de-integration cycle is 286, so the flip it shows is known at
  // the edge that starts cycle 287, where the outputs load.
  localparam int LAST_DEINT = FRAME_CYCLES - 2;

  typedef enum logic [1:0] {
    START,
    ACQUIRE,
    FRAME
  } phase_t;

  // ===========================================================================
  // State
  // ===========================================================================

  phase_t     phase, phase_next;
  logic [9:0] cycle, cycle_next;
  logic [7:0] length, length_next;
  logic [6:0] count, count_next;
  logic       saturated, saturated_next;
  logic       positive, positive_next;
  logic       settled, settled_next;
  logic       previous_ok, previous_ok_next;
  logic       strobe_en, strobe_en_next;
  logic       dem_main, dem_main_next;
  logic       dem_half;
  logic       int_en_next, ref_pos_next, ref_neg_next;
  logic [7:0] code_next;
  logic       valid_next, overrange_next;

  // ===========================================================================
  // Next state
  // ===========================================================================

  logic       connected, flip, start_frame;
  logic [6:0] count_step;
  logic       saturated_step;

  assign connected = ref_pos | ref_neg;

  // cmp is high with vint above vth, and ref_pos raises vint
  assign flip = positive ? cmp : ~cmp;

  always_comb begin
    if (count == 7'(COUNT_LIMIT)) begin
      count_step     = count;
      saturated_step = 1'b1;
    end else begin
      count_step     = count + 7'd1;
      saturated_step = saturated;
    end
  end

  always_comb begin
    phase_next       = phase;
    cycle_next       = cycle + 10'd1;
    length_next      = length;
    count_next       = count;
    saturated_next   = saturated;
    positive_next    = positive;
    settled_next     = settled;
    previous_ok_next = previous_ok;
    dem_main_next    = dem_main;
    strobe_en_next   = 1'b0;
    int_en_next      = 1'b0;
    ref_pos_next     = 1'b0;
    ref_neg_next     = 1'b0;
    code_next        = code;
    valid_next       = valid;
    overrange_next   = overrange;
    start_frame      = 1'b0;

    case (phase)

      // decide cycle after reset
      START: begin
        phase_next     = ACQUIRE;
        cycle_next     = '0;
        strobe_en_next = 1'b1;
      end

      // uncounted de-integration until the comparator flips
      ACQUIRE: begin
        if (!connected) begin
          positive_next  = ~cmp;
          ref_pos_next   = ~cmp;
          ref_neg_next   = cmp;
          strobe_en_next = 1'b1;
          cycle_next     = '0;
        end else if (flip || cycle == 10'(ACQUIRE_LIMIT - 1)) begin
          start_frame      = 1'b1;
          previous_ok_next = 1'b0;
        end else begin
          ref_pos_next   = ref_pos;
          ref_neg_next   = ref_neg;
          strobe_en_next = 1'b1;
        end
      end

      FRAME: begin
        if (cycle == 10'(FRAME_CYCLES - 1)) begin
          start_frame = 1'b1;
        end else begin
          int_en_next = (cycle_next < 10'(length));
          if (cycle_next == 10'((length + 8'd1) >> 1))
            dem_main_next = 1'b1;
          if (cycle_next == 10'(length))
            strobe_en_next = 1'b1;

          // decide
          if (cycle == 10'(length)) begin
            positive_next  = ~cmp;
            ref_pos_next   = ~cmp;
            ref_neg_next   = cmp;
            strobe_en_next = 1'b1;
          end

          // de-integrate and count
          if (connected) begin
            count_next     = count_step;
            saturated_next = saturated_step;
            if (flip) begin
              settled_next = 1'b1;
            end else if (cycle != 10'(LAST_DEINT)) begin
              ref_pos_next   = ref_pos;
              ref_neg_next   = ref_neg;
              strobe_en_next = 1'b1;
            end
          end

          // output
          if (cycle == 10'(LAST_DEINT)) begin
            code_next        = positive ? {1'b0, count_next} : -{1'b0, count_next};
            valid_next       = previous_ok & settled_next & ~saturated_next;
            overrange_next   = ~valid_next;
            previous_ok_next = settled_next & ~saturated_next;

            // No flip by the frame end: keep the reference on and acquire.
            if (!settled_next) begin
              phase_next     = ACQUIRE;
              cycle_next     = '0;
              ref_pos_next   = ref_pos;
              ref_neg_next   = ref_neg;
              strobe_en_next = 1'b1;
            end
          end
        end
      end

      default: phase_next = START;
    endcase

    if (start_frame) begin
      phase_next     = FRAME;
      cycle_next     = '0;
      length_next    = 8'(BASE_LENGTH) + {3'b000, trim};
      count_next     = '0;
      saturated_next = 1'b0;
      settled_next   = 1'b0;
      dem_main_next  = 1'b0;
      int_en_next    = 1'b1;
      ref_pos_next   = 1'b0;
      ref_neg_next   = 1'b0;
      strobe_en_next = 1'b0;
    end
  end

  // ===========================================================================
  // Registers
  // ===========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= START;
      cycle       <= '0;
      length      <= 8'(BASE_LENGTH + 16);
      count       <= '0;
      saturated   <= 1'b0;
      positive    <= 1'b0;
      settled     <= 1'b0;
      previous_ok <= 1'b0;
      strobe_en   <= 1'b0;
      dem_main    <= 1'b1;
      int_en      <= 1'b0;
      ref_pos     <= 1'b0;
      ref_neg     <= 1'b0;
      code        <= '0;
      valid       <= 1'b0;
      overrange   <= 1'b0;
    end else begin
      phase       <= phase_next;
      cycle       <= cycle_next;
      length      <= length_next;
      count       <= count_next;
      saturated   <= saturated_next;
      positive    <= positive_next;
      settled     <= settled_next;
      previous_ok <= previous_ok_next;
      strobe_en   <= strobe_en_next;
      dem_main    <= dem_main_next;
      int_en      <= int_en_next;
      ref_pos     <= ref_pos_next;
      ref_neg     <= ref_neg_next;
      code        <= code_next;
      valid       <= valid_next;
      overrange   <= overrange_next;
    end
  end

  // Odd length swaps half a cycle early, on the falling edge. The half flop
  // stays high into the next cycle, where dem_main has risen, so the OR of
  // the two has no gap.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      dem_half <= 1'b0;
    else
      dem_half <= (phase == FRAME) && length[0] && (cycle == 10'((length - 8'd1) >> 1));
  end

  assign dem = dem_main | dem_half;

  // strobe_en changes only while clk is high, so the gated strobe is clean
  // and rises on the falling edge.
  assign strobe = strobe_en & ~clk;

endmodule
