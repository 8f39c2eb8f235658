// loop_cosim: clkgen wrapped for ngspice's d_cosim (Icarus, simulation="ivlng").
// Vectors only, so the port order is unambiguous. The preloads are parameters,
// set per bench run at compile time,
//   tb/build_cosim.sh OUTDIR -Ploop_cosim.PRE_C=40 -Ploop_cosim.PRE_INT=16384 ...
// and a small APB master of this wrapper writes them into clkgen's registers at
// start; every other register keeps its reset value (reg_defaults_pkg, the
// register defaults of model/registers.toml).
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
//   acq, trk: proportional cell halves; rph: re-phase (to the chain)
// The transistor bench has no clock but the reference: pclk = clk_ref. The
// wrapper's own PRESETn is low until the first reference edge (from time 0, not
// from en), so its APB master writes PRELOAD, PRE_C, PRE_INT, PRE_FRAC and LEARN_SKIP
// back to back on reference edges 2 to 11 (the last write is taken on edge 12), while en's
// power-on re-phase still holds the chain; clkgen's register block sends its
// table into clk_fb only after that burst (no table while a write is under way),
// as soon as the clk_fb side is out of reset, and seq loads the preload when the
// table has landed (cfg_valid).
// tb/cosim_smoke.sp is the smallest deck that runs it.
`timescale 1ps/1ps

module loop_cosim #(
  // Preload (the loop bench sets these from its DCO probe, per run), written
  // through APB at start; every other register keeps its reset value.
  parameter PRELOAD        = 1,      // 1: preload codes, skip the band search
  parameter PRE_C          = 32,     // preload coarse code
  parameter PRE_INT        = 16384,  // preload integrator, fine units x 1024 (16.0 units)
  parameter PRE_FRAC       = 0,      // preload delta-sigma accumulator
  parameter LEARN_SKIP     = 1,      // 1: no learning hops before the lock (the bench can't afford ~420 cycles)
  // The loop bench's own harness (not the product's logic): the reference phase
  // step and the end of the run follow the run itself (design review L1).
  parameter STEP_ON_LOCK   = 1,      // 1: the step follows the lock flag; 0: gear 2's entry
  parameter STEP_MARGIN    = 8,      // reference cycles from the trigger to the step
  parameter AFTER_STEP     = 66,     // reference cycles from the step to the end of the run (and,
                                     // with STEP_ON_LOCK = 0, the lock flag up: the run ends locked)
  parameter STATE_LOG      = 0       // 1: write the loop core's state at every clk_fb rising edge
                                     // into loop_state.txt in the working folder (the loop bench's
                                     // model starts from it at the step: design review T4)
) (
  input  wire [3:0]  din,     // {rst_n, upd, clk_ref, clk_fb}
  output wire [14:0] dout,    // {step_en, done, spine_en, lock, rph, trk, acq, gear[1:0], c[5:0]}
  output wire [31:0] dout_f   // f[31:0]
);

  wire [5:0]  c;
  wire [31:0] f;
  wire        acq, trk, rph, spine_en, lock, clk_valid, ref_lost;
  wire [1:0]  gear;
  wire [31:0] prdata;
  wire        pready, pslverr;
  wire        pclk = din[1];         // the reference: the bench's only clock

  // The wrapper's APB master: PRESETn from time 0, then five writes back to back
  // (setup, access), in the order of the table below.
  reg         prst_n  = 1'b0;        // PRESETn: low until the first pclk edge
  reg  [2:0]  wr_k    = 3'd0;        // write under way (5: done)
  reg         psel    = 1'b0;
  reg         penable = 1'b0;
  // (continuous assignments: an always @(*) would not run at time 0 in Icarus)
  wire [11:0] paddr  = (wr_k == 3'd4) ? 12'h19C                      // LEARN_SKIP
                     : 12'h180 + {7'd0, wr_k[1:0], 2'b00};            // PRELOAD, PRE_C, PRE_INT, PRE_FRAC
  wire [31:0] pwdata = (wr_k == 3'd0) ? PRELOAD : (wr_k == 3'd1) ? PRE_C :
                       (wr_k == 3'd2) ? PRE_INT : (wr_k == 3'd3) ? PRE_FRAC : LEARN_SKIP;

  always @(posedge pclk) begin
    prst_n <= 1'b1;
    if (prst_n && wr_k < 3'd5) begin
      if (!psel) begin
        psel <= 1'b1;                                // setup
      end else if (!penable) begin
        penable <= 1'b1;                             // access
      end else if (pready) begin                     // taken on this edge
        penable <= 1'b0;
        psel    <= (wr_k < 3'd4);                    // the next write's setup at once
        wr_k    <= wr_k + 3'd1;
      end
    end
  end

  clkgen u_clkgen (
    .clk_fb    (din[0]),
    .clk_ref   (din[1]),
    .upd       (din[2]),
    .rst_n     (din[3]),
    .pclk      (pclk),
    .rst_p_n   (prst_n),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (1'b1),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .c         (c),
    .f         (f),
    .acq       (acq),
    .trk       (trk),
    .rph       (rph),
    .spine_en  (spine_en),
    .lock      (lock),
    .clk_valid (clk_valid),
    .gear      (gear),
    .ref_lost  (ref_lost)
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
      // after a step on gear 2's entry the run goes on until the lock flag is up
      if (n_post + 16'd1 >= AFTER_STEP && (STEP_ON_LOCK || lock)) done <= 1'b1;
    end
  end

  always @(negedge din[1]) begin
    if (armed) step_en <= 1'b1;
  end

  // The loop core's state after each clk_fb rising edge (STATE_LOG = 1), one line an edge,
  // for the bench's model to continue from cycle for cycle (benches/loop.py read_state):
  //   t_ps seq_state level cnt c int acc units upd lock ld_win ld_ups ld_spoiled ld_good
  //   ld_run ld_last ride_arm ride_rep avg step_en
  // t_ps is the edge's time in the co-simulation (ps: the timescale); upd the decision this
  // edge took (captured on clk_fb's falling edge before it); $fstrobe prints the registers'
  // values after the edge's updates.
  integer state_fd = 0;
  initial if (STATE_LOG) state_fd = $fopen("loop_state.txt", "w");
  always @(posedge din[0]) begin
    if (STATE_LOG && state_fd != 0)
      $fstrobe(state_fd, "%0t %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               $time, u_clkgen.u_seq.state, u_clkgen.u_seq.level, u_clkgen.u_seq.cnt,
               u_clkgen.u_lf.c, u_clkgen.u_lf.int_q, u_clkgen.u_dsm.acc_q, u_clkgen.u_dsm.units_q,
               u_clkgen.upd_q, u_clkgen.u_ld.lock, u_clkgen.u_ld.win_cnt, u_clkgen.u_ld.ups,
               u_clkgen.u_ld.spoiled, u_clkgen.u_ld.good_cnt, u_clkgen.u_ld.run, u_clkgen.u_ld.last,
               u_clkgen.u_ld.ride_arm, u_clkgen.u_ld.ride_rep, u_clkgen.u_lf.avg_q, step_en);
  end

  assign dout   = {step_en, done, spine_en, lock, rph, trk, acq, gear, c};
  assign dout_f = f;

endmodule
