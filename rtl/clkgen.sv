// clkgen: top of shrewdclock's logic (this issue: the loop, the re-phase and
// the lock flag; band search, monitor, self-test and the APB register block
// come next and will drive the cfg_* inputs).
//
// Clock domains: clk_fb (loop core, 125 MHz locked, timed at 6.25 ns) and
// clk_ref (raw 125 MHz reference, re-phase only). rst_n comes from `en`,
// asserts asynchronously and is released into each domain through sync2.
// UPD is captured in ONE flop on clk_fb's falling edge, 4 ns after the
// detector's decision, and fanned out from there (R9).
// All outputs are registers of clk_fb and change on its rising edge, except
// rph (a register of clk_ref) and spine_en (lock OR the static override).
// Reset state: parked (acq = trk = 0), C = 32, F mid (16 units), integrator 16.0.

module clkgen #(
  parameter int FRAC_BITS = 10                 // fraction bits of the integrator
) (
  input  logic        clk_fb,                  // divided DCO clock from its own buffer, 125 MHz
  input  logic        clk_ref,                 // raw reference, 125 MHz
  input  logic        rst_n,                   // asynchronous reset from en, active low
  input  logic        upd,                     // detector decision (1: reference first, DCO slow)
  // register values (the APB register block drives them; their reset values are
  // reg_defaults_pkg's, generated from model/registers.toml)
  input  logic        cfg_preload,             // 1: preload codes, skip the band search
  input  logic [5:0]  cfg_pre_c,               // preload coarse code
  input  logic [15:0] cfg_pre_int,             // preload integrator, fine units x 2^FRAC_BITS
  input  logic [9:0]  cfg_pre_frac,            // preload delta-sigma accumulator (fraction phase)
  input  logic [5:0]  cfg_kp0,                 // gear 0 digital proportional, fine units
  input  logic [15:0] cfg_ki0,                 // gear 0 integral, fine units x 2^FRAC_BITS
  input  logic [15:0] cfg_ki1,                 // gear 1 integral
  input  logic [15:0] cfg_ki2,                 // gear 2 integral
  input  logic [7:0]  cfg_settle_cycles,       // parked cycles after loading
  input  logic [15:0] cfg_g0_min,              // gear 0: cycles before it may step on
  input  logic [15:0] cfg_g0_max,              // gear 0: cycles after which it goes to gear 1 anyway
  input  logic [1:0]  cfg_g0_steps,            // gear 0: levels of halved gains before gear 1
  input  logic [15:0] cfg_g1_min,              // gear 1: cycles before it may shift
  input  logic [15:0] cfg_g1_max,              // gear 1: cycles after which it shifts anyway
  input  logic [2:0]  cfg_win_log2,            // gear 0's windows: 2^N cycles
  input  logic [2:0]  cfg_win1_log2,           // gear 1's windows: 2^N cycles
  input  logic [7:0]  cfg_shift_run,           // longest run an alternating window may hold
  input  logic [3:0]  cfg_centre_margin,       // gear 0 keeps the integrator within M..32-M units
  input  logic [7:0]  cfg_lock_win,            // lock window, cycles
  input  logic [3:0]  cfg_lock_good,           // good windows in a row for lock
  input  logic [7:0]  cfg_run_lock,            // run that spoils a window
  input  logic [7:0]  cfg_run_max,             // run that drops lock
  input  logic [15:0] cfg_hop_step,            // coarse step, fine units x 2^FRAC_BITS
  input  logic [3:0]  cfg_rph_hold,            // reference cycles RPH is held
  input  logic        cfg_spine_force,         // 1: spine gate open regardless of lock
  // to the analog blocks
  output logic [5:0]  c,                       // coarse code, C + 1 raises the frequency
  output logic [31:0] f,                       // fine thermometer, F[k] = 1 raises the frequency
  output logic        acq,                     // proportional cell, acquisition half
  output logic        trk,                     // proportional cell, tracking half
  output logic        rph,                     // re-phase of the TSPC chain (clk_ref domain)
  output logic        spine_en,                // spine gate enable (R12)
  // status
  output logic        lock,                    // lock flag
  output logic [1:0]  gear,                    // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  output logic [7:0]  hops,                    // coarse hops since reset
  output logic [7:0]  longest_run,             // longest run of equal decisions in gear 2
  output logic [3:0]  seq_state                // sequencer state
);

  logic        rst_fb_n;      // reset released into clk_fb
  logic        rst_ref_n;     // reset released into clk_ref
  logic        upd_q;         // THE capture flop of UPD (falling edge of clk_fb)
  logic        load;          // seq: load the codes
  logic        search_start;  // seq: band search runs (no band_search yet)
  logic        rph_req;       // seq -> rephase (clk_fb domain)
  logic        rph_done;      // rephase -> seq (clk_ref domain)
  logic        rph_done_s;    // rph_done in clk_fb
  logic        ld_enable;     // lock_detect counts
  logic        ld_hold;       // lock_detect blanked, lock kept
  logic        hop;           // loop_filter hopped
  logic        lost;          // lock_detect lost lock
  logic [15:0] int_q;         // integrator
  logic [15:0] int_d;         // integrator's next value
  logic signed [7:0] prop_d;  // digital proportional of this edge
  logic [9:0]  dsm_acc;       // delta-sigma accumulator
  logic [5:0]  units;         // fine units on
  logic [5:0]  load_c;        // coarse code to load
  logic [15:0] load_int;      // integrator to load
  logic [9:0]  load_frac;     // accumulator to load
  logic [1:0]  level;         // seq: gear 0's level
  logic        shift;         // seq: a gear step this edge
  logic        win_clear;     // seq: restart the gear window
  logic        win_done;      // gear_window: a window closed
  logic        win_alt;       // gear_window: it alternated
  logic [15:0] win_mean;      // gear_window: its mean integrator

  // Reset release, one synchroniser a domain.
  sync2 u_sync_rst_fb  (.clk_dst(clk_fb), .rst_dst_n(rst_n), .d(1'b1), .q(rst_fb_n));
  sync2 u_sync_rst_ref (.clk_dst(clk_ref), .rst_dst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  // R9: UPD captured once, on the falling edge, 4 ns after the decision.
  always_ff @(negedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) upd_q <= 1'b0;
    else           upd_q <= upd;
  end

  // Codes loaded at start: the preload registers, or mid codes.
  assign load_c    = cfg_preload ? cfg_pre_c    : 6'd32;
  assign load_int  = cfg_preload ? cfg_pre_int  : 16'(16 << FRAC_BITS);
  assign load_frac = cfg_preload ? cfg_pre_frac : 10'd0;

  seq u_seq (
    .clk_fb            (clk_fb),
    .rst_fb_n          (rst_fb_n),
    .cfg_preload       (cfg_preload),
    .cfg_settle_cycles (cfg_settle_cycles),
    .cfg_g0_min        (cfg_g0_min),
    .cfg_g0_max        (cfg_g0_max),
    .cfg_g0_steps      (cfg_g0_steps),
    .cfg_g1_min        (cfg_g1_min),
    .cfg_g1_max        (cfg_g1_max),
    .win_done          (win_done),
    .win_alt           (win_alt),
    .search_done       (1'b1),          // band_search is wired in with the rest of the logic
    .rph_done_s        (rph_done_s),
    .hop               (hop),
    .lost              (lost),
    .load              (load),
    .search_start      (search_start),
    .rph_req           (rph_req),
    .gear              (gear),
    .level             (level),
    .shift             (shift),
    .win_clear         (win_clear),
    .acq               (acq),
    .trk               (trk),
    .ld_enable         (ld_enable),
    .ld_hold           (ld_hold),
    .state_q           (seq_state)
  );

  loop_filter #(.FRAC_BITS(FRAC_BITS)) u_lf (
    .clk_fb       (clk_fb),
    .rst_fb_n     (rst_fb_n),
    .upd_q        (upd_q),
    .gear         (gear),
    .level        (level),
    .shift        (shift),
    .win_mean     (win_mean),
    .cfg_centre_margin (cfg_centre_margin),
    .load         (load),
    .load_c       (load_c),
    .load_int     (load_int),
    .cfg_hop_step (cfg_hop_step),
    .cfg_kp0      (cfg_kp0),
    .cfg_ki0      (cfg_ki0),
    .cfg_ki1      (cfg_ki1),
    .cfg_ki2      (cfg_ki2),
    .c            (c),
    .int_q        (int_q),
    .int_d        (int_d),
    .prop_d       (prop_d),
    .hop          (hop),
    .hops         (hops)
  );

  gear_window u_gw (
    .clk_fb        (clk_fb),
    .rst_fb_n      (rst_fb_n),
    .active        (gear == 2'd0 || gear == 2'd1),
    .clear         (win_clear),
    .upd_q         (upd_q),
    .int_q         (int_q),
    .cfg_win_log2  ((gear == 2'd0) ? cfg_win_log2 : cfg_win1_log2),
    .cfg_shift_run (cfg_shift_run),
    .win_done      (win_done),
    .win_alt       (win_alt),
    .win_mean      (win_mean)
  );

  dsm #(.FRAC_BITS(FRAC_BITS)) u_dsm (
    .clk_fb   (clk_fb),
    .rst_fb_n (rst_fb_n),
    .load     (load),
    .load_acc (load_frac),
    .int_d    (int_d),
    .prop_d   (prop_d),
    .acc_q    (dsm_acc),
    .units_q  (units),
    .f        (f)
  );

  lock_detect u_ld (
    .clk_fb        (clk_fb),
    .rst_fb_n      (rst_fb_n),
    .upd_q         (upd_q),
    .enable        (ld_enable),
    .hold          (ld_hold),
    .cfg_lock_win  (cfg_lock_win),
    .cfg_lock_good (cfg_lock_good),
    .cfg_run_lock  (cfg_run_lock),
    .cfg_run_max   (cfg_run_max),
    .lock          (lock),
    .lost          (lost),
    .longest_run   (longest_run)
  );

  rephase u_rph (
    .clk_ref      (clk_ref),
    .rst_ref_n    (rst_ref_n),
    .rph_req      (rph_req),
    .cfg_rph_hold (cfg_rph_hold),
    .rph          (rph),
    .rph_done     (rph_done)
  );

  sync2 u_sync_rph_done (.clk_dst(clk_fb), .rst_dst_n(rst_fb_n), .d(rph_done), .q(rph_done_s));

  // R12: the spine runs only at lock, unless the register forces it open.
  assign spine_en = lock | cfg_spine_force;

endmodule
