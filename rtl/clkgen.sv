// clkgen: the top of shrewdclock's logic. It captures the detector's decision UPD
// once, on clk_fb's falling edge, and wires the loop core (seq, loop_filter,
// gear_window, dsm, lock_detect), the band search, monitor, self-test, watchdog,
// re-phase and the APB register block, each clock domain with its own reset
// synchroniser. Its outputs are the DCO's codes C and F, the proportional cell's
// gear, RPH, the lock and clock-valid flags and the spine gate's enable.
// Clock domains:

module clkgen #(
  parameter int FRAC_BITS = 10                 // fraction bits of the integrator
) (
  input  logic        clk_fb,                  // divided DCO clock from its own buffer, 125 MHz
  input  logic        clk_ref,                 // raw reference, 125 MHz
  input  logic        rst_n,                   // asynchronous reset from en, active low
  input  logic        upd,                     // detector decision (1: reference first, DCO slow)
  // APB (regs)
  input  logic        pclk,                    // APB clock, free running (also rph_timeout's)
  input  logic        rst_p_n,                 // APB reset (PRESETn), active low
  input  logic        psel,                    // APB select
  input  logic        penable,                 // APB enable (access phase)
  input  logic        pwrite,                  // APB write
  input  logic [11:0] paddr,                   // APB byte address
  input  logic [31:0] pwdata,                  // APB write data
  output logic [31:0] prdata,                  // APB read data
  output logic        pready,                  // APB ready: always 1
  output logic        pslverr,                 // APB error: a refused access
  // to the analog blocks
  output logic [5:0]  c,                       // coarse code, C + 1 raises the frequency
  output logic [31:0] f,                       // fine thermometer, F[k] = 1 raises the frequency
  output logic        acq,                     // proportional cell, acquisition half
  output logic        trk,                     // proportional cell, tracking half
  output logic        rph,                     // re-phase of the TSPC chain (holds it while high)
  output logic        spine_en,                // spine gate enable (R12)
  // status
  output logic        lock,                    // lock flag
  output logic        clk_valid,               // fabric clock valid: lock, count whole and in its window (R12)
  output logic [1:0]  gear,                    // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  output logic        ref_lost                 // the reference is lost (monitor)
);

  // ---- resets ----
  logic        rst_ref_n;     // en released into clk_ref
  logic        rst_fb_en_n;   // en released into clk_fb (regs, refdiv4_sync, watchdog)
  logic        rst_fb_n;      // loop core: en and the watchdog, released into clk_fb
  logic        rst_pe_n;      // en released into pclk (regs' crossings, rph_timeout)
  logic        wd_rst_n;      // watchdog: 0 resets the loop core (clk_ref register)

  // ---- loop core ----
  logic        upd_q;         // THE capture flop of UPD (falling edge of clk_fb)
  logic        load;          // seq: load the codes
  logic        load_search;   // seq: the load takes the band search's code
  logic        search_start;  // seq: band search runs
  logic        c_search;      // seq: C from the band search
  logic        rph_req;       // seq -> rephase (clk_fb domain)
  logic        rph_raw;       // rephase's RPH (clk_ref register)
  logic        rph_done;      // rephase -> seq (clk_ref domain)
  logic        rph_done_s;    // rph_done in clk_fb
  logic        rph_kill;      // rph_timeout: release the chain (pclk register)
  logic        ld_enable;     // lock_detect counts
  logic        ld_hold;       // lock_detect blanked, lock kept
  logic        dsm_freeze;    // seq: hold the DSM
  logic        mon_restart;   // seq: the monitor's window starts again
  logic        open_ack;      // seq: parked for the self-test
  logic        hop;           // loop_filter hopped
  logic [1:0]  hop_up_l;      // loop_filter, per lane of UPD: a hop up this edge
  logic [1:0]  hop_dn_l;      // per lane: a hop down this edge
  logic signed [19:0] step_up, step_dn;  // the steps of the pairs above and below C
  logic        hop_known;     // loop_filter: that hop's step was learned
  logic        learn;         // seq: a hop's settling ends, learn its step
  logic        lost;          // lock_detect lost lock
  logic        ride;          // lock_detect: a run of RUN_RIDE while locked (T7)
  logic        ride_keep;     // lock_detect: with ride, a repeated ride keeps the integrator
  logic        ld_ready;      // lock_detect: a window would raise the lock (learning first)
  logic        lock_en;       // seq: the lock may rise
  logic        lock_set;      // seq: raise the lock now
  logic        force_up;      // seq: a learning hop up
  logic        force_dn;      // seq: a learning hop down
  logic        can_up;        // loop_filter: the pair above C may be learned
  logic        can_dn;        // loop_filter: the pair below C may be learned
  logic        cfg_learn_skip;
  logic        ld_ride;       // seq: a ride-through runs
  logic        ride_go;       // seq: this edge enters the ride
  logic [15:0] int_q;         // integrator
  logic        int_step;      // the integrator takes its step this edge
  logic signed [19:0] kk_q;   // its size plus the digital proportional's (gear 0), x 2^10
  logic [15:0] int_ns;        // the integrator's next value on an edge with no step
  logic [9:0]  dsm_acc;       // delta-sigma accumulator
  logic [5:0]  units;         // fine units on
  logic [5:0]  lf_c;          // loop_filter's coarse code (the kept code)
  logic [5:0]  load_c;        // coarse code to load
  logic [15:0] load_int;      // integrator to load
  logic [9:0]  load_frac;     // accumulator to load
  logic [1:0]  level;         // seq: gear 0's level
  logic        shift;         // seq: a gear step this edge
  logic        win_clear;     // seq: restart the gear window
  logic        win_done;      // gear_window: a window closed
  logic        win_alt;       // gear_window: it alternated
  logic [15:0] win_mean;      // gear_window: its mean integrator
  logic [3:0]  seq_state;     // seq: state
  logic [7:0]  hops;          // loop_filter: hops since reset
  logic [7:0]  longest_run;   // lock_detect: longest run in gear 2

  // ---- ref/4, band search, monitor, self-test, watchdog ----
  logic        ref4_rise;     // one clk_fb cycle a ref/4 rising edge
  logic        ref4, ref4_s;  // ref/4 and its synchronised copy (unused but for tests)
  logic [5:0]  bs_code;       // band search: trial or found code
  logic        bs_busy;       // band search: searching
  logic        bs_done;       // band search: result ready
  logic        no_band;       // band search: no band in reach
  logic [11:0] bs_cnt;        // band search: last window's count
  logic [11:0] mon_cnt;       // monitor: count of the last window
  logic        mon_cnt_valid; // monitor: pulse, a new count
  logic        cnt_full;      // monitor: a whole window since the re-phase
  logic        part_in;       // monitor: a slice since the re-phase
  logic        part_ok;       // monitor: the window so far within its limits
  logic        freq_ok;       // monitor: the count within its limits
  logic        freq_hi;       // monitor: above
  logic        freq_lo;       // monitor: below
  logic        freq_ev;       // monitor: pulse, out of limits in tracking
  logic [8:0]  mon_dens;      // monitor: UP decisions in the last 256
  logic        dens_ev;       // monitor: pulse, density out of limits
  logic [7:0]  mon_run;       // monitor: longest run of the last density window
  logic        run_ev;        // monitor: pulse, a run reached MON_RUN_MAX
  logic        lost_ev;       // monitor: pulse, ref_lost rose
  logic [7:0]  mon_hops;      // monitor: hops since clear
  logic        open_req;      // selftest: park the loop
  logic [5:0]  c_ovr;         // selftest: forced coarse code
  logic        c_ovr_valid;   // selftest: force it
  logic        st_busy;       // selftest: running
  logic        st_pass;       // selftest: passed
  logic        st_fail;       // selftest: failed
  logic signed [12:0] st_delta; // selftest: count change
  logic        fb_alive;      // watchdog: clk_fb runs (clk_ref)
  logic        wd_tog;        // watchdog: flips at each firing (clk_ref)

  // ---- registers (regs' outputs, clk_fb) ----
  logic        cfg_valid, gains_pending, st_start, mon_clear;
  logic [5:0]  cfg_kp0;
  logic [15:0] cfg_ki0, cfg_ki1, cfg_ki2;
  logic [5:0]  cfg_kp0_n;     // KP0 after this edge (loop_filter's kk register)
  logic [15:0] cfg_ki0_n, cfg_ki1_n, cfg_ki2_n;  // the gains after this edge (loop_filter's ki register)
  logic [1:0]  gear_n, level_n;  // seq: gear and level after this edge
  logic [2:0]  cfg_shift_win_log2_n, cfg_shift_win1_log2_n;  // the window lengths after this edge
  logic        ride_n;           // seq: ride after this edge
  logic        hold_n;           // seq: ld_hold after this edge
  logic [1:0]  cfg_g0_steps;
  logic [2:0]  cfg_shift_win_log2, cfg_shift_win1_log2;
  logic [7:0]  cfg_shift_run;
  logic [15:0] cfg_g0_min, cfg_g0_max, cfg_g1_min, cfg_g1_max;
  logic [3:0]  cfg_centre_margin;
  logic [7:0]  cfg_settle_cycles, cfg_lock_win, cfg_run_lock, cfg_run_max, cfg_run_ride;
  logic [3:0]  cfg_lock_good;
  logic [15:0] cfg_hop_step;
  logic [3:0]  cfg_rph_hold;
  logic        cfg_spine_force;
  logic        cfg_preload;
  logic [5:0]  cfg_pre_c;
  logic [15:0] cfg_pre_int;
  logic [9:0]  cfg_pre_frac;
  logic        cfg_man_band;
  logic [5:0]  cfg_man_c;
  logic [1:0]  cfg_lock_rule;
  logic [7:0]  cfg_search_settle;
  logic [3:0]  cfg_search_margin;
  logic [5:0]  cfg_mon_slice;
  logic [11:0] cfg_mon_cnt_min, cfg_mon_cnt_max;
  logic [8:0]  cfg_mon_dens_lo, cfg_mon_dens_hi;
  logic [7:0]  cfg_mon_run_max, cfg_mon_ref_lost;
  logic [5:0]  cfg_st_step;
  logic [7:0]  cfg_st_min_counts, cfg_st_settle;

  // Reset release, one synchroniser a domain (and the loop core's own).
  sync2 u_sync_rst_ref   (.clk_dst(clk_ref), .rst_dst_n(rst_n),            .d(1'b1), .q(rst_ref_n));
  sync2 u_sync_rst_fb_en (.clk_dst(clk_fb),  .rst_dst_n(rst_n),            .d(1'b1), .q(rst_fb_en_n));
  sync2 u_sync_rst_fb    (.clk_dst(clk_fb),  .rst_dst_n(rst_n & wd_rst_n), .d(1'b1), .q(rst_fb_n));
  sync2 u_sync_rst_pe    (.clk_dst(pclk),    .rst_dst_n(rst_n),            .d(1'b1), .q(rst_pe_n));

  // R9: UPD captured once, on the falling edge, 4 ns after the decision.
  always_ff @(negedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) upd_q <= 1'b0;
    else           upd_q <= upd;
  end

  // Codes loaded: the band search's code with the integrator at mid (after a
  // search), the preload registers, or mid codes.
  assign load_c    = load_search ? bs_code : (cfg_preload ? cfg_pre_c    : 6'd32);
  assign load_int  = (load_search || !cfg_preload) ? 16'(16 << FRAC_BITS) : cfg_pre_int;
  assign load_frac = (load_search || !cfg_preload) ? 10'd0 : cfg_pre_frac;

  seq u_seq (
    .clk_fb            (clk_fb),
    .rst_fb_n          (rst_fb_n),
    .cfg_valid         (cfg_valid),
    .cfg_preload       (cfg_preload),
    .cfg_settle_cycles (cfg_settle_cycles),
    .cfg_g0_min        (cfg_g0_min),
    .cfg_g0_max        (cfg_g0_max),
    .cfg_g0_steps      (cfg_g0_steps),
    .cfg_g1_min        (cfg_g1_min),
    .cfg_g1_max        (cfg_g1_max),
    .cfg_learn_skip    (cfg_learn_skip),
    .win_done          (win_done),
    .win_alt           (win_alt),
    .search_done       (bs_done),
    .no_band           (no_band),
    .rph_done_s        (rph_done_s),
    .hop               (hop),
    .hop_known         (hop_known),
    .lost              (lost),
    .ride              (ride),
    .ready             (ld_ready),
    .lock              (lock),
    .can_up            (can_up),
    .can_dn            (can_dn),
    .c                 (lf_c),
    .ref_lost          (ref_lost),
    .open_req          (open_req),
    .load              (load),
    .load_search       (load_search),
    .search_start      (search_start),
    .c_search          (c_search),
    .rph_req           (rph_req),
    .gear              (gear),
    .level             (level),
    .gear_n            (gear_n),
    .level_n           (level_n),
    .ride_n            (ride_n),
    .hold_n            (hold_n),
    .shift             (shift),
    .learn             (learn),
    .win_clear         (win_clear),
    .acq               (acq),
    .trk               (trk),
    .ld_enable         (ld_enable),
    .ld_hold           (ld_hold),
    .ld_ride           (ld_ride),
    .ride_go           (ride_go),
    .force_up          (force_up),
    .force_dn          (force_dn),
    .lock_en           (lock_en),
    .lock_set          (lock_set),
    .dsm_freeze        (dsm_freeze),
    .mon_restart       (mon_restart),
    .open_ack          (open_ack),
    .state_q           (seq_state)
  );

  loop_filter #(.FRAC_BITS(FRAC_BITS)) u_lf (
    .clk_fb            (clk_fb),
    .rst_fb_n          (rst_fb_n),
    .upd_q             (upd_q),
    .gear              (gear),
    .shift             (shift),
    .win_mean          (win_mean),
    .cfg_centre_margin (cfg_centre_margin),
    .settle            (ld_hold),
    .learn             (learn),
    .ride              (ld_ride),
    .ride_go           (ride_go),
    .ride_keep         (ride_keep),
    .force_up          (force_up),
    .force_dn          (force_dn),
    .can_up            (can_up),
    .can_dn            (can_dn),
    .load              (load),
    .load_c            (load_c),
    .load_int          (load_int),
    .cfg_hop_step      (cfg_hop_step),
    .gear_n            (gear_n),
    .level_n           (level_n),
    .ride_n            (ride_n),
    .settle_n          (hold_n),
    .cfg_kp0_n         (cfg_kp0_n),
    .cfg_ki0_n         (cfg_ki0_n),
    .cfg_ki1_n         (cfg_ki1_n),
    .cfg_ki2_n         (cfg_ki2_n),
    .c                 (lf_c),
    .int_q             (int_q),
    .int_step          (int_step),
    .kk_q              (kk_q),
    .int_ns            (int_ns),
    .hop_up_l          (hop_up_l),
    .hop_dn_l          (hop_dn_l),
    .step_up           (step_up),
    .step_dn           (step_dn),
    .hop               (hop),
    .hop_known         (hop_known),
    .hops              (hops)
  );

  gear_window u_gw (
    .clk_fb        (clk_fb),
    .rst_fb_n      (rst_fb_n),
    .active        (gear == 2'd0 || gear == 2'd1),
    .clear         (win_clear),
    .upd_q         (upd_q),
    .int_q         (int_q),
    .hop_up_l      (hop_up_l),
    .hop_dn_l      (hop_dn_l),
    .step_up       (step_up),
    .step_dn       (step_dn),
    .cfg_win_log2_n((gear_n == 2'd0) ? cfg_shift_win_log2_n : cfg_shift_win1_log2_n),
    .cfg_shift_run (cfg_shift_run),
    .win_done      (win_done),
    .win_alt       (win_alt),
    .win_mean      (win_mean)
  );

  dsm #(.FRAC_BITS(FRAC_BITS)) u_dsm (
    .clk_fb   (clk_fb),
    .rst_fb_n (rst_fb_n),
    .load     (load),
    .freeze   (dsm_freeze),
    .load_acc (load_frac),
    .upd_q    (upd_q),
    .step     (int_step),
    .shift    (shift),
    .win_mean (win_mean),
    .int_q    (int_q),
    .kk       (kk_q),
    .int_ns   (int_ns),
    .hop_up_l (hop_up_l),
    .hop_dn_l (hop_dn_l),
    .step_up  (step_up),
    .step_dn  (step_dn),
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
    .ride_mode     (ld_ride),
    .cnt_full      (cnt_full),
    .freq_ok       (freq_ok),
    .part_in       (part_in),
    .part_ok       (part_ok),
    .cfg_lock_rule (cfg_lock_rule),
    .cfg_lock_win  (cfg_lock_win),
    .cfg_lock_good (cfg_lock_good),
    .cfg_run_lock  (cfg_run_lock),
    .cfg_run_max   (cfg_run_max),
    .cfg_run_ride  (cfg_run_ride),
    .lock_en       (lock_en),
    .lock_set      (lock_set),
    .lock          (lock),
    .lost          (lost),
    .ride          (ride),
    .ride_keep     (ride_keep),
    .ready         (ld_ready),
    .longest_run   (longest_run)
  );

  rephase u_rph (
    .clk_ref      (clk_ref),
    .rst_ref_n    (rst_ref_n),
    .rph_req      (rph_req),
    .cfg_rph_hold (cfg_rph_hold),   // quasi-static into clk_ref: changes only by a write, read while RPH holds
    .rph          (rph_raw),
    .rph_done     (rph_done)
  );

  sync2 u_sync_rph_done (.clk_dst(clk_fb), .rst_dst_n(rst_fb_n), .d(rph_done), .q(rph_done_s));

  // Case 1: a re-phase that no reference edge ends is released by a time-out on pclk.
  rph_timeout u_rto (
    .clk_free   (pclk),
    .rst_free_n (rst_pe_n),
    .rph        (rph_raw),
    .rph_kill   (rph_kill)
  );

  assign rph = rph_raw & ~rph_kill;

  refdiv4_sync u_ref4 (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .clk_fb    (clk_fb),
    .rst_fb_n  (rst_fb_en_n),
    .ref4      (ref4),
    .ref4_s    (ref4_s),
    .ref4_rise (ref4_rise)
  );

  band_search u_bs (
    .clk_fb       (clk_fb),
    .rst_fb_n     (rst_fb_n),
    .start        (search_start),
    .freeze       (ref_lost),
    .ref4_rise    (ref4_rise),
    .cfg_settle   (cfg_search_settle),
    .cfg_margin   (cfg_search_margin),
    .cfg_man_band (cfg_man_band),
    .cfg_man_c    (cfg_man_c),
    .code         (bs_code),
    .busy         (bs_busy),
    .done         (bs_done),
    .no_band      (no_band),
    .last_cnt     (bs_cnt)
  );

  monitor u_mon (
    .clk_fb       (clk_fb),
    .rst_fb_n     (rst_fb_n),
    .upd_q        (upd_q),
    .ref4_rise    (ref4_rise),
    .enable       (ld_enable),
    .blank        (ld_hold),
    .hop          (hop),
    .clear        (mon_clear),
    .restart      (mon_restart),
    .check        ((ld_enable & ~ld_hold) | ld_ride),   // tracking, and a ride (lock held: T7)
    .cfg_slice    (cfg_mon_slice),
    .cfg_cnt_min  (cfg_mon_cnt_min),
    .cfg_cnt_max  (cfg_mon_cnt_max),
    .cfg_dens_lo  (cfg_mon_dens_lo),
    .cfg_dens_hi  (cfg_mon_dens_hi),
    .cfg_run_max  (cfg_mon_run_max),
    .cfg_ref_lost (cfg_mon_ref_lost),
    .cnt          (mon_cnt),
    .cnt_valid    (mon_cnt_valid),
    .cnt_full     (cnt_full),
    .part_in      (part_in),
    .part_ok      (part_ok),
    .freq_ok      (freq_ok),
    .freq_hi      (freq_hi),
    .freq_lo      (freq_lo),
    .freq_ev      (freq_ev),
    .dens         (mon_dens),
    .dens_ev      (dens_ev),
    .run_long     (mon_run),
    .run_ev       (run_ev),
    .ref_lost     (ref_lost),
    .lost_ev      (lost_ev),
    .hop_cnt      (mon_hops)
  );

  selftest u_st (
    .clk_fb         (clk_fb),
    .rst_fb_n       (rst_fb_n),
    .start          (st_start),
    .cfg_step       (cfg_st_step),
    .cfg_min_counts (cfg_st_min_counts),
    .cfg_settle     (cfg_st_settle),
    .c_kept         (lf_c),
    .open_ack       (open_ack),
    .mon_cnt        (mon_cnt),
    .mon_cnt_valid  (mon_cnt_valid),
    .mon_freq_hi    (freq_hi),
    .mon_freq_lo    (freq_lo),
    .ref_lost       (ref_lost),
    .open_req       (open_req),
    .c_ovr          (c_ovr),
    .c_ovr_valid    (c_ovr_valid),
    .busy           (st_busy),
    .passed         (st_pass),
    .failed         (st_fail),
    .delta          (st_delta)
  );

  // R5: clk_fb stopped for WD_CYCLES reference cycles resets the loop core.
  watchdog u_wd (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .clk_fb    (clk_fb),
    .rst_fb_n  (rst_fb_en_n),
    .rph       (rph_raw),
    .wd_rst_n  (wd_rst_n),
    .fb_alive  (fb_alive),
    .wd_tog    (wd_tog)
  );

  // The coarse code on the DCO: the self-test's step, the band search's trial, or the loop's.
  assign c = c_ovr_valid ? c_ovr : (c_search ? bs_code : lf_c);

  // R12: the spine runs only at lock, unless the register forces it open; the
  // clock-valid flag also needs the monitor's whole count in its window.
  assign spine_en = lock | cfg_spine_force;

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) clk_valid <= 1'b0;
    else           clk_valid <= lock & cnt_full & freq_ok;
  end

  regs u_regs (
    .pclk                (pclk),
    .rst_p_n             (rst_p_n),
    .rst_pe_n            (rst_pe_n),
    .psel                (psel),
    .penable             (penable),
    .pwrite              (pwrite),
    .paddr               (paddr),
    .pwdata              (pwdata),
    .prdata              (prdata),
    .pready              (pready),
    .pslverr             (pslverr),
    .wd_tog              (wd_tog),
    .fb_alive            (fb_alive),
    .rph_kill            (rph_kill),
    .clk_fb              (clk_fb),
    .rst_fb_n            (rst_fb_en_n),
    .lock                (lock),
    .gear                (gear),
    .seq_state           (seq_state),
    .c                   (c),
    .hops                (hops),
    .longest_run         (longest_run),
    .no_band             (no_band),
    .search_done         (bs_done),
    .ref_lost            (ref_lost),
    .freq_ok             (freq_ok),
    .mon_cnt             (mon_cnt),
    .mon_dens            (mon_dens),
    .mon_run             (mon_run),
    .mon_hops            (mon_hops),
    .freq_ev             (freq_ev),
    .dens_ev             (dens_ev),
    .run_ev              (run_ev),
    .lost_ev             (lost_ev),
    .st_busy             (st_busy),
    .st_pass             (st_pass),
    .st_fail             (st_fail),
    .st_delta            (st_delta),
    .clk_valid           (clk_valid),
    .cfg_valid           (cfg_valid),
    .gains_pending       (gains_pending),
    .st_start            (st_start),
    .mon_clear           (mon_clear),
    .cfg_kp0             (cfg_kp0),
    .cfg_ki0             (cfg_ki0),
    .cfg_g0_steps        (cfg_g0_steps),
    .cfg_ki1             (cfg_ki1),
    .cfg_ki2             (cfg_ki2),
    .cfg_kp0_n           (cfg_kp0_n),
    .cfg_ki0_n           (cfg_ki0_n),
    .cfg_ki1_n           (cfg_ki1_n),
    .cfg_ki2_n           (cfg_ki2_n),
    .cfg_shift_win_log2  (cfg_shift_win_log2),
    .cfg_shift_win1_log2 (cfg_shift_win1_log2),
    .cfg_shift_win_log2_n  (cfg_shift_win_log2_n),
    .cfg_shift_win1_log2_n (cfg_shift_win1_log2_n),
    .cfg_shift_run       (cfg_shift_run),
    .cfg_g0_min          (cfg_g0_min),
    .cfg_g0_max          (cfg_g0_max),
    .cfg_g1_min          (cfg_g1_min),
    .cfg_g1_max          (cfg_g1_max),
    .cfg_centre_margin   (cfg_centre_margin),
    .cfg_settle_cycles   (cfg_settle_cycles),
    .cfg_lock_win        (cfg_lock_win),
    .cfg_lock_good       (cfg_lock_good),
    .cfg_run_lock        (cfg_run_lock),
    .cfg_run_max         (cfg_run_max),
    .cfg_run_ride        (cfg_run_ride),
    .cfg_hop_step        (cfg_hop_step),
    .cfg_rph_hold        (cfg_rph_hold),
    .cfg_spine_force     (cfg_spine_force),
    .cfg_preload         (cfg_preload),
    .cfg_pre_c           (cfg_pre_c),
    .cfg_pre_int         (cfg_pre_int),
    .cfg_pre_frac        (cfg_pre_frac),
    .cfg_man_band        (cfg_man_band),
    .cfg_man_c           (cfg_man_c),
    .cfg_lock_rule       (cfg_lock_rule),
    .cfg_learn_skip      (cfg_learn_skip),
    .cfg_search_settle   (cfg_search_settle),
    .cfg_search_margin   (cfg_search_margin),
    .cfg_mon_slice       (cfg_mon_slice),
    .cfg_mon_cnt_min     (cfg_mon_cnt_min),
    .cfg_mon_cnt_max     (cfg_mon_cnt_max),
    .cfg_mon_dens_lo     (cfg_mon_dens_lo),
    .cfg_mon_dens_hi     (cfg_mon_dens_hi),
    .cfg_mon_run_max     (cfg_mon_run_max),
    .cfg_mon_ref_lost    (cfg_mon_ref_lost),
    .cfg_st_step         (cfg_st_step),
    .cfg_st_min_counts   (cfg_st_min_counts),
    .cfg_st_settle       (cfg_st_settle)
  );

endmodule
