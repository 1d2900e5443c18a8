// =============================================================================
// linredox_model.sv    real-number model of the conversion channel
// =============================================================================

`timescale 1ns / 1ps

module linredox_model #(
    // electrode and potentiostat
    parameter real RSOL                 = 5e3,
    parameter real CDL                  = 1e-9,
    parameter real RCT                  = 100e6,
    parameter real VCE                  = 0.5,
    parameter real VCMD                 = 0.5,
    parameter real WE_OFFSET            = 0.0,
    parameter real WE_SLOPE             = 0.0,

    // conveyor, phase A with dem low and phase B with dem high
    parameter real COPY_GAIN_POS_A      = 1.0,
    parameter real COPY_GAIN_POS_B      = 1.0,
    parameter real COPY_GAIN_NEG_A      = 1.0,
    parameter real COPY_GAIN_NEG_B      = 1.0,
    parameter real COPY_QUIESCENT_A     = 0.0,
    parameter real COPY_QUIESCENT_B     = 0.0,
    parameter real COPY_CONDUCTANCE     = 0.0,
    parameter real SWITCH_CHARGE        = 0.0,

    // integrator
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
    parameter real VMID                 = 0.5,
    parameter real VINT_START           = 0.5,
    parameter real VDD                  = 1.2,

    // comparator
    parameter real VTH                  = 0.5,
    parameter real CMP_OFFSET           = 0.0,
    parameter real CMP_DELAY            = 20e-9,

    // frame noise
    parameter real FRAME_NOISE          = 0.0,
    parameter int  NOISE_SEED           = 1,

    // update step, ns
    parameter real TICK                 = 50.0
) (
    input  real  faradaic,
    input  logic int_en,
    input  logic ref_pos,
    input  logic ref_neg,
    input  logic dem,
    input  logic strobe,
    output logic cmp
);

  // ===========================================================================
  // State
  // ===========================================================================

  real  vcell;
  real  vwe;
  real  iwe;
  real  vint;
  real  last_time;
  int   seed;
  bit   started;

  // controls and input over the interval since the last update
  logic en_held, pos_held, neg_held, dem_held;
  real  faradaic_held;

  initial begin
    vcell         = VCE;
    vwe           = VCMD + WE_OFFSET;
    iwe           = 0.0;
    vint          = VINT_START;
    last_time     = 0.0;
    seed          = NOISE_SEED;
    started       = 1'b0;
    en_held       = 1'b0;
    pos_held      = 1'b0;
    neg_held      = 1'b0;
    dem_held      = 1'b0;
    faradaic_held = 0.0;
    cmp           = 1'b0;
  end

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // ===========================================================================
  // Electrode and held WE
  // ===========================================================================

  // WE follows the command with the loop's offset and its finite gain:
  //   vwe = VCMD + WE_OFFSET + WE_SLOPE * iwe,  iwe = (vcell - vwe) / RSOL
  function automatic real we_current(input real vnode);
    return (vnode - VCMD - WE_OFFSET) / (RSOL + WE_SLOPE);
  endfunction

  // Randles cell with vwe held, exact over a step with constant faradaic
  // current:  CDL dvcell/dt = faradaic - (vcell - VCE) / RCT - iwe
  task automatic advance_electrode(input real elapsed);
    real conductance, settled, tau;
    conductance = 1.0 / RCT + 1.0 / (RSOL + WE_SLOPE);
    settled     = (faradaic_held + VCE / RCT + (VCMD + WE_OFFSET) / (RSOL + WE_SLOPE)) / conductance;
    tau         = CDL / conductance;
    vcell       = settled + (vcell - settled) * $exp(-elapsed / tau);
    iwe         = we_current(vcell);
    vwe         = VCMD + WE_OFFSET + WE_SLOPE * iwe;
  endtask

  task automatic settle_electrode();
    vcell = (faradaic_held + VCE / RCT + (VCMD + WE_OFFSET) / (RSOL + WE_SLOPE))
          / (1.0 / RCT + 1.0 / (RSOL + WE_SLOPE));
    iwe   = we_current(vcell);
    vwe   = VCMD + WE_OFFSET + WE_SLOPE * iwe;
  endtask

  // ===========================================================================
  // Conveyor
  // ===========================================================================

  // Current drawn out of vint while int_en connects iout to it. The DEM swap
  // exchanges the mirror devices, so each phase has its own gain and residue.
  function automatic real copy_current();
    real gain, quiescent;
    if (dem_held === 1'b1) begin
      gain      = (iwe >= 0.0) ? COPY_GAIN_POS_B : COPY_GAIN_NEG_B;
      quiescent = COPY_QUIESCENT_B;
    end else begin
      gain      = (iwe >= 0.0) ? COPY_GAIN_POS_A : COPY_GAIN_NEG_A;
      quiescent = COPY_QUIESCENT_A;
    end
    return quiescent + gain * iwe + COPY_CONDUCTANCE * (vint - VMID);
  endfunction

  // ===========================================================================
  // Integrator
  // ===========================================================================

  // Each switch joins its node to vint while on and parks it on vdump while
  // off, so the capacitance on vint changes with the phase:
  //   (CINT + C_IOUT int_en + C_REF_POS ref_pos + C_REF_NEG ref_neg) dvint/dt
  //       = ref_pos I_REF+ - ref_neg I_REF- - int_en copy + leak
  function automatic real capacitance(input logic en, input logic pos, input logic neg);
    return CINT + (en === 1'b1 ? C_IOUT : 0.0) + (pos === 1'b1 ? C_REF_POS : 0.0)
         + (neg === 1'b1 ? C_REF_NEG : 0.0);
  endfunction

  // a parked node of capacitance joined shares its charge with vint
  task automatic join_node(input real joined, input real present);
    vint = (present * vint + joined * VDUMP) / (present + joined);
  endtask

  function automatic real vint_current();
    real current;
    current = LEAK + LEAK_CONDUCTANCE * (vint - VMID);
    if (pos_held === 1'b1)
      current = current + IREF_POS + IREF_POS_CONDUCTANCE * (vint - VMID);
    if (neg_held === 1'b1)
      current = current - IREF_NEG + IREF_NEG_CONDUCTANCE * (vint - VMID);
    if (en_held === 1'b1)
      current = current - copy_current();
    return current;
  endfunction

  // Every change of a control or of the input calls this first, so each
  // step integrates the currents of the interval that has just ended.
  task automatic advance();
    real elapsed;

    // the bench's first input finds the electrode settled, as at a DC start
    if (!started) begin
      faradaic_held = faradaic;
      settle_electrode();
      started = 1'b1;
    end

    elapsed = now() - last_time;
    if (elapsed > 0.0) begin
      vint = vint + vint_current() * elapsed / capacitance(en_held, pos_held, neg_held);
      if (vint < 0.0) vint = 0.0;
      if (vint > VDD) vint = VDD;
      advance_electrode(elapsed);
      last_time = now();
    end

    // switch charge and the frame's noise land as the window closes
    if (en_held === 1'b1 && int_en !== 1'b1)
      vint = vint + (SWITCH_CHARGE + FRAME_NOISE * standard_normal()) / CINT;

    if (en_held !== 1'b1 && int_en === 1'b1)
      join_node(C_IOUT, capacitance(1'b0, pos_held, neg_held));
    if (pos_held !== 1'b1 && ref_pos === 1'b1)
      join_node(C_REF_POS, capacitance(int_en, 1'b0, neg_held));
    if (neg_held !== 1'b1 && ref_neg === 1'b1)
      join_node(C_REF_NEG, capacitance(int_en, ref_pos, 1'b0));

    en_held       = int_en;
    pos_held      = ref_pos;
    neg_held      = ref_neg;
    dem_held      = dem;
    faradaic_held = faradaic;
  endtask

  function automatic real standard_normal();
    if (FRAME_NOISE == 0.0)
      return 0.0;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // vint now, for benches
  function automatic real voltage();
    return vint + vint_current() * (now() - last_time) / capacitance(en_held, pos_held, neg_held);
  endfunction

  always #(TICK) advance();

  always @(int_en or ref_pos or ref_neg or dem or faradaic) advance();

  // ===========================================================================
  // Comparator
  // ===========================================================================

  // Decides on the strobe's rising edge, and its output follows CMP_DELAY
  // later. Its offset only shifts the level around which the residue sits.
  always @(posedge strobe) begin
    logic decision;
    advance();
    decision = (vint > VTH + CMP_OFFSET);
    cmp <= #(CMP_DELAY * 1e9) decision;
  end

endmodule
