// seq: start-up and gear sequencer (first cut for the preloaded start).
//
// Cold start, after the synchronised release of rst_fb_n:
//   START -> LOAD (preload registers, or mid codes when PRELOAD = 0)
//   -> SETTLE (parked, SETTLE_CYCLES) -> SEARCH (band search: skipped when
//   PRELOAD = 1; a pass-through on search_done until band_search is built)
//   -> RPH_REQ (re-phase request to rephase, loop parked; gear 0 starts as
//   soon as rph_done arrives, rephase ends its handshake on its own)
//   -> G0 -> G1 -> G2 (tracking, lock detection).
// Gear shifts (design review L3): gear_window closes a window every 2^WIN_LOG2
// cycles in gears 0 and 1; at a window's end the sequencer steps on when the
// gear has run G_MIN cycles and the window alternated, or when it has run
// G_MAX cycles. In gear 0 a step first halves the gains (level 0 ..
// G0_STEPS: KP0 >> level, KI0 >> level), so the phase handed on shrinks with
// each step; after the last level it goes to gear 1. Each step (shift = 1 for
// that edge) loads the integrator with the window's mean.
// In G2 a coarse hop drops to HOP: gear 1 with the run monitor blanked and
// the lock flag held (R3), back to G2 on the same shift rule.
// Loss of lock (lost): re-acquire from the kept codes: re-phase, G0 (from
// level 0), G1, G2 (second review, case 3: gear 0 after every re-phase).
// Not built in this issue: fine centring before tracking, the lost-reference
// freeze, the clk_fb watchdog (R5), the failed-relock return to band search.
// Outputs are registers and change on the clk_fb rising edge.
// Clock: clk_fb. Reset: rst_fb_n (parked, START).

module seq (
  input  logic        clk_fb,            // loop clock
  input  logic        rst_fb_n,          // synchronised reset, active low
  input  logic        cfg_preload,       // 1: start from the preload registers, skip the band search
  input  logic [7:0]  cfg_settle_cycles, // parked cycles after loading
  input  logic [15:0] cfg_g0_min,        // gear 0: cycles before it may step on
  input  logic [15:0] cfg_g0_max,        // gear 0: cycles after which it steps on to gear 1 anyway
  input  logic [1:0]  cfg_g0_steps,      // gear 0: levels of halved gains before gear 1
  input  logic [15:0] cfg_g1_min,        // gear 1 (and after a hop in tracking): cycles before it may shift
  input  logic [15:0] cfg_g1_max,        // gear 1: cycles after which it shifts anyway
  input  logic        win_done,          // gear_window: a window closed on the last edge
  input  logic        win_alt,           // gear_window: its decisions alternate
  input  logic        search_done,       // band search finished (tied high until band_search exists)
  input  logic        rph_done_s,        // rephase's rph_done, synchronised into clk_fb
  input  logic        hop,               // loop_filter hopped the coarse code
  input  logic        lost,              // lock_detect: a run reached RUN_MAX in gear 2
  output logic        load,              // load the codes (preload or mid) this cycle
  output logic        search_start,      // band search runs (level, for band_search)
  output logic        rph_req,           // re-phase request to rephase (level)
  output logic [1:0]  gear,              // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  output logic [1:0]  level,             // gear 0's level: its gains are KP0 >> level, KI0 >> level
  output logic        shift,             // this edge steps on: the integrator takes the window's mean
  output logic        win_clear,         // gear_window restarts this edge
  output logic        acq,               // proportional cell: acquisition half (400 kHz with trk)
  output logic        trk,               // proportional cell: tracking half (0: parked at mid)
  output logic        ld_enable,         // lock_detect counts (gear 2)
  output logic        ld_hold,           // lock_detect blanked, lock kept (hop settling)
  output logic [3:0]  state_q            // sequencer state, for the status register
);

  typedef enum logic [3:0] {
    S_START   = 4'd0,   // after reset, parked
    S_LOAD    = 4'd1,   // codes loaded on this cycle's edge
    S_SETTLE  = 4'd2,   // parked while the DCO settles at the loaded codes
    S_SEARCH  = 4'd3,   // band search (skipped when preloaded)
    S_RPH_REQ = 4'd4,   // re-phase requested, waiting for done
    S_G0      = 4'd6,   // gear 0: pull-in
    S_G1      = 4'd7,   // gear 1: acquisition
    S_G2      = 4'd8,   // gear 2: tracking, lock detection
    S_HOP     = 4'd9    // gear 1 after a hop in tracking, lock held
  } state_t;

  state_t      state, state_d;
  logic [15:0] cnt;        // cycles spent in the current state
  logic [16:0] cnt_next;   // cnt + 1, one bit wider

  logic        g_ready;    // the gear in force may step on at this window's end
  logic        g_timeout;  // the gear in force has run its G_MAX cycles

  always_comb begin
    cnt_next  = {1'b0, cnt} + 17'd1;
    g_ready   = 1'b0;
    g_timeout = 1'b0;
    case (state)
      S_G0:         begin g_ready = (cnt >= cfg_g0_min); g_timeout = (cnt >= cfg_g0_max); end
      S_G1, S_HOP:  begin g_ready = (cnt >= cfg_g1_min); g_timeout = (cnt >= cfg_g1_max); end
      default:      ;
    endcase
    shift   = win_done && ((g_ready && win_alt) || g_timeout);
    state_d = state;
    case (state)
      S_START:   state_d = S_LOAD;
      S_LOAD:    state_d = S_SETTLE;
      S_SETTLE:  if (cnt_next >= {9'd0, cfg_settle_cycles}) begin
                   if (cfg_preload) state_d = S_RPH_REQ;  // preloaded: no band search
                   else             state_d = S_SEARCH;
                 end
      S_SEARCH:  if (search_done) state_d = S_RPH_REQ;
      S_RPH_REQ: if (rph_done_s) state_d = S_G0;
      S_G0:      if (shift && (level == cfg_g0_steps || g_timeout)) state_d = S_G1;
      S_G1:      if (shift) state_d = S_G2;
      S_G2:      if (lost) state_d = S_RPH_REQ;
                 else if (hop) state_d = S_HOP;
      S_HOP:     if (shift) state_d = S_G2;
      default:   state_d = S_START;
    endcase
    win_clear = shift || (state_d != state);
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      state        <= S_START;
      cnt          <= 16'd0;
      load         <= 1'b0;
      search_start <= 1'b0;
      rph_req      <= 1'b0;
      gear         <= 2'd3;
      acq          <= 1'b0;
      trk          <= 1'b0;
      ld_enable    <= 1'b0;
      ld_hold      <= 1'b0;
      level        <= 2'd0;
    end else begin
      state        <= state_d;
      cnt          <= (state_d != state) ? 16'd0 : (cnt_next[16] ? cnt : cnt_next[15:0]);  // cycles in this state
      load         <= (state_d == S_LOAD);
      search_start <= (state_d == S_SEARCH);
      rph_req      <= (state_d == S_RPH_REQ);
      ld_enable    <= (state_d == S_G2);
      ld_hold      <= (state_d == S_HOP);
      if (state_d != S_G0)
        level <= 2'd0;
      else if (state == S_G0 && shift && level != cfg_g0_steps)
        level <= level + 2'd1;          // gear 0's next level: half the gains
      case (state_d)
        S_G0:         begin gear <= 2'd0; acq <= 1'b1; trk <= 1'b1; end
        S_G1, S_HOP:  begin gear <= 2'd1; acq <= 1'b1; trk <= 1'b1; end
        S_G2:         begin gear <= 2'd2; acq <= 1'b0; trk <= 1'b1; end
        default:      begin gear <= 2'd3; acq <= 1'b0; trk <= 1'b0; end
      endcase
    end
  end

  assign state_q = state;

endmodule
