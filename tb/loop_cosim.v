// loop_cosim: clkgen wrapped for ngspice's d_cosim (Icarus, simulation="ivlng").
// Vectors only, so the port order is unambiguous; the register values are
// parameters: the preloads are set per bench run at compile time,
//   tb/build_cosim.sh OUTDIR -Ploop_cosim.PRE_C=40 -Ploop_cosim.PRE_INT=16384 ...
// and the rest default to the register defaults (reg_defaults_pkg).
//
// Ports, in this order (d_cosim concatenates them in declaration order, and
// lists each vector's nodes MOST significant bit first):
//   din[3:0]    = {rst_n, upd, clk_ref, clk_fb}                    (bit 0 = clk_fb)
//   dout[14:0]  = {step_en, done, spine_en, lock, rph, trk, acq, gear[1:0], c[5:0]}
//   dout_f[31:0]= f[31:0]   fine thermometer, F[k]=1 raises the frequency
// so the d_cosim instance reads, node for node:
//   [rst_n upd clk_ref clk_fb]
//   [step_en done spine_en lock rph trk acq gear1 gear0 c5 .. c0 f31 .. f0]
// i.e. exactly the 47-bit vector {step_en, done, spine_en, lock, rph, trk, acq, gear, c, f}
// listed MSB first. The output is two ports, not one 45-bit vector, because
// the ivlng shim holds one 32-bit word a port (docs/notes/rtl-dcosim-port-width.md).
//   gear: 0 pull-in, 1 acquisition, 2 tracking, 3 park
//   acq, trk: proportional cell halves; rph: re-phase (clk_ref domain)
// tb/cosim_smoke.sp is the smallest deck that runs it.
`timescale 1ps/1ps

module loop_cosim #(
  // Preload (the loop bench sets these from its DCO probe, per run):
  parameter PRELOAD        = 1,      // 1: preload codes, skip the band search
  parameter PRE_C          = 32,     // preload coarse code
  parameter PRE_INT        = 16384,  // preload integrator, fine units x 1024 (16.0 units)
  parameter PRE_FRAC       = 0,      // preload delta-sigma accumulator
  // Everything else: the register defaults (model/registers.toml through the
  // generated reg_defaults_pkg), never a second copy of the numbers.
  parameter KP0            = reg_defaults_pkg::KP0_RST,
  parameter KI0            = reg_defaults_pkg::KI0_RST,
  parameter KI1            = reg_defaults_pkg::KI1_RST,
  parameter KI2            = reg_defaults_pkg::KI2_RST,
  parameter SETTLE_CYCLES  = reg_defaults_pkg::SETTLE_CYCLES_RST,
  parameter G0_MIN         = reg_defaults_pkg::G0_MIN_RST,
  parameter G0_MAX         = reg_defaults_pkg::G0_MAX_RST,
  parameter G0_STEPS       = reg_defaults_pkg::G0_STEPS_RST,
  parameter G1_MIN         = reg_defaults_pkg::G1_MIN_RST,
  parameter G1_MAX         = reg_defaults_pkg::G1_MAX_RST,
  parameter SHIFT_WIN_LOG2 = reg_defaults_pkg::SHIFT_WIN_LOG2_RST,
  parameter SHIFT_WIN1_LOG2 = reg_defaults_pkg::SHIFT_WIN1_LOG2_RST,
  parameter SHIFT_RUN      = reg_defaults_pkg::SHIFT_RUN_RST,
  parameter CENTRE_MARGIN  = reg_defaults_pkg::CENTRE_MARGIN_RST,
  parameter LOCK_WIN       = reg_defaults_pkg::LOCK_WIN_RST,
  parameter LOCK_GOOD      = reg_defaults_pkg::LOCK_GOOD_RST,
  parameter RUN_LOCK       = reg_defaults_pkg::RUN_LOCK_RST,
  parameter RUN_MAX        = reg_defaults_pkg::RUN_MAX_RST,
  parameter HOP_STEP       = reg_defaults_pkg::HOP_STEP_RST,
  parameter RPH_HOLD       = reg_defaults_pkg::RPH_HOLD_RST,
  parameter SPINE_FORCE    = reg_defaults_pkg::SPINE_FORCE_RST,
  // The loop bench's own harness (not the product's logic): the reference phase
  // step and the end of the run follow the run itself (design review L1).
  parameter STEP_ON_LOCK   = 1,      // 1: the step follows the lock flag; 0: gear 2's entry
  parameter STEP_MARGIN    = 8,      // reference cycles from the trigger to the step
  parameter AFTER_STEP     = 72      // reference cycles from the step to the end of the run
) (
  input  wire [3:0]  din,     // {rst_n, upd, clk_ref, clk_fb}
  output wire [14:0] dout,    // {step_en, done, spine_en, lock, rph, trk, acq, gear[1:0], c[5:0]}
  output wire [31:0] dout_f   // f[31:0]
);

  wire [5:0]  c;
  wire [31:0] f;
  wire        acq, trk, rph, spine_en, lock;
  wire [1:0]  gear;
  wire [7:0]  hops, longest_run;
  wire [3:0]  seq_state;

  clkgen u_clkgen (
    .clk_fb            (din[0]),
    .clk_ref           (din[1]),
    .upd               (din[2]),
    .rst_n             (din[3]),
    .cfg_preload       (PRELOAD[0]),
    .cfg_pre_c         (PRE_C[5:0]),
    .cfg_pre_int       (PRE_INT[15:0]),
    .cfg_pre_frac      (PRE_FRAC[9:0]),
    .cfg_kp0           (KP0[5:0]),
    .cfg_ki0           (KI0[15:0]),
    .cfg_ki1           (KI1[15:0]),
    .cfg_ki2           (KI2[15:0]),
    .cfg_settle_cycles (SETTLE_CYCLES[7:0]),
    .cfg_g0_min        (G0_MIN[15:0]),
    .cfg_g0_max        (G0_MAX[15:0]),
    .cfg_g0_steps      (G0_STEPS[1:0]),
    .cfg_g1_min        (G1_MIN[15:0]),
    .cfg_g1_max        (G1_MAX[15:0]),
    .cfg_win_log2      (SHIFT_WIN_LOG2[2:0]),
    .cfg_win1_log2     (SHIFT_WIN1_LOG2[2:0]),
    .cfg_shift_run     (SHIFT_RUN[7:0]),
    .cfg_centre_margin (CENTRE_MARGIN[3:0]),
    .cfg_lock_win      (LOCK_WIN[7:0]),
    .cfg_lock_good     (LOCK_GOOD[3:0]),
    .cfg_run_lock      (RUN_LOCK[7:0]),
    .cfg_run_max       (RUN_MAX[7:0]),
    .cfg_hop_step      (HOP_STEP[15:0]),
    .cfg_rph_hold      (RPH_HOLD[3:0]),
    .cfg_spine_force   (SPINE_FORCE[0]),
    .c                 (c),
    .f                 (f),
    .acq               (acq),
    .trk               (trk),
    .rph               (rph),
    .spine_en          (spine_en),
    .lock              (lock),
    .gear              (gear),
    .hops              (hops),
    .longest_run       (longest_run),
    .seq_state         (seq_state)
  );

  // Bench harness, in the reference's domain: once the trigger has been seen
  // (sticky), count STEP_MARGIN reference rising edges, then raise step_en on a
  // falling edge of the reference, when both the early and the late reference are
  // low (the deck's B source then passes the late one); AFTER_STEP rising edges
  // later done rises and ngspice stops the transient ("stop when").
  reg        seen = 1'b0;      // trigger seen
  reg [15:0] n_pre = 16'd0;    // reference edges since the trigger
  reg        armed = 1'b0;     // STEP_MARGIN edges counted
  reg        step_en = 1'b0;   // the late reference is in use
  reg [15:0] n_post = 16'd0;   // reference edges since the step
  reg        done = 1'b0;      // the run may end
  wire       trigger = STEP_ON_LOCK ? lock : (gear == 2'd2);

  always @(posedge din[1]) begin
    if (trigger) seen <= 1'b1;
    if (seen && !armed) begin
      n_pre <= n_pre + 16'd1;
      if (n_pre + 16'd1 >= STEP_MARGIN) armed <= 1'b1;
    end
    if (step_en) begin
      n_post <= n_post + 16'd1;
      if (n_post + 16'd1 >= AFTER_STEP) done <= 1'b1;
    end
  end

  always @(negedge din[1]) begin
    if (armed) step_en <= 1'b1;
  end

  assign dout   = {step_en, done, spine_en, lock, rph, trk, acq, gear, c};
  assign dout_f = f;

endmodule
