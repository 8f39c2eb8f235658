// seq: start-up and gear sequencer.
//
// Cold start, after the synchronised release of rst_fb_n (en, or the watchdog):
//   START (waits for regs' cfg_valid: the clk_fb copy of the registers holds
//   what was written) -> LOAD (preload registers, or mid codes C = 32 and 16.0
//   units when PRELOAD = 0) -> SETTLE (parked, SETTLE_CYCLES)
//   -> SEARCH (band search, C = band_search's trial code; skipped when
//   PRELOAD = 1) -> SLOAD (the found code loaded with the integrator at 16.0)
//   -> NOBAND instead of the re-phase when band_search found no band in reach
//   (its no_band): parked (gear 3, ACQ = TRK = 0) at the nearer end code, which
//   SLOAD loaded, no re-phase, no lock; it stays there until the loop core's
//   next reset (en low and high again, or the watchdog): a new search needs a
//   new en. Status: STATUS.NO_BAND (band_search keeps it), FLAGS.NO_BAND and
//   STATUS.SEQ_STATE = 14. (Before: the loop ran on from the end code, a DCO
//   far off locked on the phase criteria and opened the spine gate; R12, R1.)
//   -> re-phase: RPH_REQ (request to rephase, loop parked; gear 0 starts as soon
//   as rph_done arrives, rephase ends its handshake on its own; RPH_WAIT first
//   when the last handshake has not ended yet)
//   -> G0 -> G1 -> G2 (tracking, lock detection; the learning hops before the
//   lock, below), and from G2 the settling states HOP0, HOP and RIDE.
// Gear shifts (design review L3): gear_window closes a window every 2^WIN_LOG2
// cycles in gears 0 and 1; at a window's end the sequencer steps on when the
// gear has run G_MIN cycles and the window alternated, or when it has run
// G_MAX cycles. In gear 0 a step first halves the gains (level 0 ..
// G0_STEPS: KP0 >> level, KI0 >> level), so the phase handed on shrinks with
// each step; after the last level it goes to gear 1. Each step (shift = 1 for
// that edge) loads the integrator with the window's mean.
// In G2 a coarse hop (seen on loop_filter's hop flop, the edge after it) starts
// its settling with the run monitor blanked and the lock flag held (R3): when
// its step was learned (hop_known) HOP, gear 1, back to G2 on gear 1's shift
// rule; else HOP0 first, gear 0's levels from level 0 with no centring (its
// digital proportional takes the step's error, up to +-8 units), then HOP. The
// shift from HOP to G2 has loop_filter learn the pair's step (learn).
// Ride-through (T7, U2): in G2 a run of RUN_RIDE while locked (lock_detect's ride)
// goes to RIDE: gear 0's levels from the last (KP0 >> G0_STEPS: a run of RUN_RIDE
// leaves a small hit a few ps) with the integrator held (loop_filter's ride) and no
// centring, the lock flag held and the run monitor blanked (ld_hold); while the
// ride's run goes on (lock_detect's ride_esc) the level steps down, doubling the
// gain; back to G2 after gear 0's last level on its shift rule (its G0_MAX
// timeout waits while a run of RUN_RIDE goes on: a large hit not yet crossed). On the edge into RIDE (ride_go) loop_filter sets the integrator to
// tracking's mean (before the run moved it): a phase hit moved no frequency.
// lock_detect still counts the ride's run (ld_ride): a run it can't end, or a
// count outside its window, drops the lock (lost) and re-phases.
// Learning hops before the lock (issue 13 item 6, review T2): in G2, while the
// lock is not yet allowed (lock_en low), each window that would raise it
// (lock_detect's ready: the loop has settled at this code) takes the next step:
// at the lock code c0, a hop up across (c0, c0 + 1) when that pair is not
// learned and the hop lands inside the fine range (loop_filter's can_up), then
// the hop back down; then a hop down across (c0 - 1, c0) (can_dn) and back up.
// Each hop is a loop_filter hop in tracking (force_up, force_dn the edge
// after), settles as any other hop (HOP0 from the level before gear 0's last
// when its pair is not learned, then HOP) and is learned at the shift back to G2. When no step is left (lrn = 4),
// lock_set has the lock rise at once. LEARN_SKIP = 1 (the loop bench after a
// preload) skips it all; a re-phase starts it again, for the pairs not known.
// A hop after the lock across a pair not learned yet settles from gear 0's
// last level (KP0 >> G0_STEPS, 1 unit), not level 0's 8 units (T2).
// Loss of lock (lost: a run of RUN_MAX, or the frequency count outside its
// window): re-acquire from the kept codes: re-phase, G0 (from level 0), G1, G2
// (second review, case 3: gear 0 after every re-phase).
// Lost reference (monitor's ref_lost), from any state but the band search
// (band_search has its own freeze): LOST, parked (integrator, coarse code and
// hops frozen, the DSM frozen by dsm_freeze, ACQ = TRK = 0), no re-phase
// requested (a request in progress is dropped); when ref_lost falls (after
// fresh ref/4 edges), re-phase and relock from the kept codes.
// Self-test (selftest's open_req, taken in G0, G1, G2, HOP0, HOP or RIDE): ST, parked as in
// LOST (C may be overridden by selftest meanwhile), open_ack high; when open_req
// falls, re-phase and relock from the kept codes.
// mon_restart is high while the monitor's frequency window must start again:
// every parked state but ST (the self-test reads the counts), and for the first
// cycle of G1 after G0, so that the count that gates the lock leaves out the
// pull-in: a window from the re-phase carried gear 0's own phase movement (a
// clk_fb cycle or more from a DCO 30 MHz off), which at slow dropped a lock
// flag on the partial count (docs/notes/lock-partial-count-slow.md). Gear 1
// runs at least 16 cycles and gear 2's first lock window 32, so the first slice
// (at most 37 cycles) is in before the phase criteria can raise the lock. A
// hop's settling (HOP0, HOP) keeps the window (the lock is held through it).
// Not built: the failed-relock return to band search.
// Outputs are registers and change on the clk_fb rising edge.
// Clock: clk_fb. Reset: rst_fb_n (parked, START).

module seq (
  input  logic        clk_fb,            // loop clock
  input  logic        rst_fb_n,          // synchronised reset, active low
  input  logic        cfg_valid,         // regs: the configuration copy in clk_fb is current
  input  logic        cfg_preload,       // 1: start from the preload registers, skip the band search
  input  logic [7:0]  cfg_settle_cycles, // parked cycles after loading
  input  logic [15:0] cfg_g0_min,        // gear 0: cycles before it may step on
  input  logic [15:0] cfg_g0_max,        // gear 0: cycles after which it steps on to gear 1 anyway
  input  logic [1:0]  cfg_g0_steps,      // gear 0: levels of halved gains before gear 1
  input  logic [15:0] cfg_g1_min,        // gear 1 (and after a hop in tracking): cycles before it may shift
  input  logic [15:0] cfg_g1_max,        // gear 1: cycles after which it shifts anyway
  input  logic        win_done,          // gear_window: a window closed on the last edge
  input  logic        win_alt,           // gear_window: its decisions alternate
  input  logic        search_done,       // band_search: result ready
  input  logic        no_band,           // band_search: no band in reach (with search_done)
  input  logic        rph_done_s,        // rephase's rph_done, synchronised into clk_fb
  input  logic        hop,               // loop_filter hopped the coarse code
  input  logic        hop_known,         // with hop: the hop's step was learned
  input  logic        lost,              // lock_detect: loss of lock in gear 2 or a ride
  input  logic        ride,              // lock_detect: a run of RUN_RIDE while locked in gear 2
  input  logic        ride_esc,          // lock_detect: the ride's run is RIDE_ESC, +16, ... long
  input  logic        ride_long,         // lock_detect: the ride's run is RUN_RIDE long or more
  input  logic        ready,             // lock_detect: a window would raise the lock (lock_en low)
  input  logic        lock,              // lock_detect: the lock flag
  input  logic        can_up,            // loop_filter: a learning hop up is needed and lands inside
  input  logic        can_dn,            // loop_filter: the same, down
  input  logic [5:0]  c,                 // loop_filter: the coarse code
  input  logic        ref_lost,          // monitor: lost reference (level)
  input  logic        open_req,          // selftest: park the loop
  output logic        load,              // load the codes this cycle
  output logic        load_search,       // with load: the band search's code (else preload or mid)
  output logic        search_start,      // band search runs (level, for band_search)
  output logic        c_search,          // C comes from band_search (SEARCH, SLOAD)
  output logic        rph_req,           // re-phase request to rephase (level)
  output logic [1:0]  gear,              // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  output logic [1:0]  level,             // gear 0's level: its gains are KP0 >> level, KI0 >> level
  output logic        shift,             // this edge steps on: the integrator takes the window's mean
  output logic        learn,             // with shift: a hop's settling ends, loop_filter learns its step
  output logic        win_clear,         // gear_window restarts this edge
  output logic        acq,               // proportional cell: acquisition half (400 kHz with trk)
  output logic        trk,               // proportional cell: tracking half (0: parked at mid)
  output logic        ld_enable,         // lock_detect counts (gear 2)
  output logic        ld_hold,           // lock_detect blanked, lock kept (hop settling, HOP0 or HOP; RIDE)
  output logic        ld_ride,           // RIDE: lock_detect counts the ride's run; loop_filter holds the integrator
  output logic        ride_go,           // this edge enters RIDE: loop_filter loads tracking's mean integrator
  output logic        force_up,          // loop_filter: a learning hop up on the next edge
  output logic        force_dn,          // loop_filter: a learning hop down on the next edge
  output logic        lock_en,           // lock_detect: the lock may rise (learning done or skipped)
  output logic        lock_set,          // lock_detect: nothing (more) to learn, the lock rises now
  output logic        dsm_freeze,        // dsm holds acc and F (lost reference, self-test)
  output logic        mon_restart,       // monitor: discard the frequency window
  output logic        open_ack,          // selftest: the loop is parked
  output logic [3:0]  state_q            // sequencer state, for the status register
);

  typedef enum logic [3:0] {
    S_START    = 4'd0,   // after reset, parked, waiting for cfg_valid
    S_LOAD     = 4'd1,   // codes loaded on this cycle's edge
    S_SETTLE   = 4'd2,   // parked while the DCO settles at the loaded codes
    S_SEARCH   = 4'd3,   // band search (skipped when preloaded)
    S_RPH_REQ  = 4'd4,   // re-phase requested, waiting for done
    S_RPH_WAIT = 4'd5,   // the last re-phase handshake still ending
    S_G0       = 4'd6,   // gear 0: pull-in
    S_G1       = 4'd7,   // gear 1: acquisition
    S_G2       = 4'd8,   // gear 2: tracking, lock detection
    S_HOP      = 4'd9,   // gear 1 after a hop in tracking, lock held
    S_SLOAD    = 4'd10,  // the band search's code loaded on this cycle's edge
    S_LOST     = 4'd11,  // reference lost: parked, frozen
    S_ST       = 4'd12,  // self-test: parked, frozen, open_ack
    S_HOP0     = 4'd13,  // gear 0's levels after a hop in tracking with an unlearned step, lock held
    S_NOBAND   = 4'd14,  // no band in reach: parked at the end code until the next reset
    S_RIDE     = 4'd15   // ride-through of a long run in tracking: gear 0's levels, integrator held, lock held
  } state_t;

  state_t      state, state_d;
  state_t      rph_go;     // where a re-phase starts from
  logic [15:0] cnt;        // cycles spent in the current state
  logic [16:0] cnt_next;   // cnt + 1, one bit wider

  logic        g_ready;    // the gear in force may step on at this window's end
  logic        g_timeout;  // the gear in force has run its G_MAX cycles
  logic        running;    // G0, G1, G2, HOP0 or HOP
  logic [2:0]  lrn;        // learning: 0 up next, 1 back down, 2 down next, 3 back up, 4 done
  logic [5:0]  c0;         // the lock code the learning hops leave from
  logic [2:0]  lrn_d;
  logic        fup_d, fdn_d, lset_d;

  always_comb begin
    cnt_next  = {1'b0, cnt} + 17'd1;
    g_ready   = 1'b0;
    g_timeout = 1'b0;
    case (state)
      S_G0, S_HOP0: begin g_ready = (cnt >= cfg_g0_min); g_timeout = (cnt >= cfg_g0_max); end
      S_RIDE:       begin g_ready = (cnt >= cfg_g0_min); g_timeout = (cnt >= cfg_g0_max) && !ride_long; end
      S_G1, S_HOP:  begin g_ready = (cnt >= cfg_g1_min); g_timeout = (cnt >= cfg_g1_max); end
      default:      ;
    endcase
    running = (state == S_G0) || (state == S_G1) || (state == S_G2) || (state == S_HOP0)
              || (state == S_HOP) || (state == S_RIDE);
    shift   = running && win_done && ((g_ready && win_alt) || g_timeout);
    learn   = shift && (state == S_HOP);
    if (ref_lost)        rph_go = S_LOST;
    else if (rph_done_s) rph_go = S_RPH_WAIT;
    else                 rph_go = S_RPH_REQ;
    state_d = state;
    case (state)
      S_START:    if (cfg_valid) state_d = S_LOAD;
      S_LOAD:     state_d = S_SETTLE;
      S_SETTLE:   if (cnt_next >= {9'd0, cfg_settle_cycles}) begin
                    if (cfg_preload) state_d = rph_go;   // preloaded: no band search
                    else             state_d = S_SEARCH;
                  end
      S_SEARCH:   if (search_done) state_d = S_SLOAD;  // band_search freezes itself on ref_lost
      S_SLOAD:    if (no_band) state_d = S_NOBAND;     // no band: no loop, no lock (R12)
                  else state_d = rph_go;
      S_NOBAND:   state_d = S_NOBAND;                    // until the next reset (en, watchdog)
      S_RPH_WAIT: if (ref_lost) state_d = S_LOST;
                  else if (!rph_done_s) state_d = S_RPH_REQ;
      S_RPH_REQ:  if (ref_lost) state_d = S_LOST;      // drop the request, wait for the reference
                  else if (rph_done_s) state_d = S_G0;
      S_G0:       if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (shift && (level == cfg_g0_steps || g_timeout)) state_d = S_G1;
      S_G1:       if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (shift) state_d = S_G2;
      S_G2:       if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (lost) state_d = rph_go;
                  else if (hop && hop_known) state_d = S_HOP;
                  else if (hop) state_d = S_HOP0;
                  else if (ride) state_d = S_RIDE;
      S_HOP0:     if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (shift && (level == cfg_g0_steps || g_timeout)) state_d = S_HOP;
      S_HOP:      if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (shift) state_d = S_G2;
      S_RIDE:     if (ref_lost) state_d = S_LOST;
                  else if (open_req) state_d = S_ST;
                  else if (lost) state_d = rph_go;
                  else if (shift && (level == cfg_g0_steps || g_timeout)) state_d = S_G2;
      S_LOST:     if (!ref_lost) state_d = rph_go;      // (rph_go is not S_LOST here)
      S_ST:       if (ref_lost) state_d = S_LOST;
                  else if (!open_req) state_d = rph_go;
      default:    state_d = S_START;
    endcase
    win_clear = shift || (state_d != state);
    // the learning step (model/loop.py Logic._learn_step)
    lrn_d  = lrn;
    fup_d  = 1'b0;
    fdn_d  = 1'b0;
    lset_d = 1'b0;
    if (state == S_G2 && ready && !hop && lrn != 3'd4) begin
      case (lrn)
        3'd0:    if (can_up) begin fup_d = 1'b1; lrn_d = 3'd1; end
                 else if (can_dn) begin fdn_d = 1'b1; lrn_d = 3'd3; end
                 else begin lrn_d = 3'd4; lset_d = 1'b1; end
        3'd1:    if (c == c0 + 6'd1) begin fdn_d = 1'b1; lrn_d = 3'd2; end
                 else if (c == c0 && can_dn) begin fdn_d = 1'b1; lrn_d = 3'd3; end
                 else begin lrn_d = 3'd4; lset_d = 1'b1; end
        3'd2:    if (c == c0 && can_dn) begin fdn_d = 1'b1; lrn_d = 3'd3; end
                 else begin lrn_d = 3'd4; lset_d = 1'b1; end
        default: begin                  // 3: back up
                   lrn_d = 3'd4;
                   if (c == c0 - 6'd1) fup_d = 1'b1;
                   else lset_d = 1'b1;
                 end
      endcase
    end
    ride_go   = (state == S_G2) && (state_d == S_RIDE);
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      state        <= S_START;
      cnt          <= 16'd0;
      load         <= 1'b0;
      load_search  <= 1'b0;
      search_start <= 1'b0;
      c_search     <= 1'b0;
      rph_req      <= 1'b0;
      gear         <= 2'd3;
      acq          <= 1'b0;
      trk          <= 1'b0;
      ld_enable    <= 1'b0;
      ld_hold      <= 1'b0;
      ld_ride      <= 1'b0;
      lrn          <= 3'd0;
      c0           <= 6'd32;
      force_up     <= 1'b0;
      force_dn     <= 1'b0;
      lock_set     <= 1'b0;
      dsm_freeze   <= 1'b0;
      mon_restart  <= 1'b1;
      open_ack     <= 1'b0;
      level        <= 2'd0;
    end else begin
      state        <= state_d;
      cnt          <= (state_d != state) ? 16'd0 : (cnt_next[16] ? cnt : cnt_next[15:0]);  // cycles in this state
      load         <= (state_d == S_LOAD) || (state_d == S_SLOAD);
      load_search  <= (state_d == S_SLOAD);
      search_start <= (state_d == S_SEARCH);
      c_search     <= (state_d == S_SEARCH) || (state_d == S_SLOAD);
      rph_req      <= (state_d == S_RPH_REQ);
      ld_enable    <= (state_d == S_G2);
      ld_hold      <= (state_d == S_HOP0) || (state_d == S_HOP) || (state_d == S_RIDE);
      ld_ride      <= (state_d == S_RIDE);
      force_up     <= fup_d;
      force_dn     <= fdn_d;
      lock_set     <= lset_d;
      if (state_d == S_G0 && state != S_G0)
        lrn <= 3'd0;                     // a re-phase: learn what the table lacks (U1: never skipped)
      else
        lrn <= lrn_d;
      if (state == S_G2 && ready && !hop && lrn == 3'd0)
        c0 <= c;
      dsm_freeze   <= (state_d == S_LOST) || (state_d == S_ST);
      mon_restart  <= !((state_d == S_G0) || (state_d == S_G1) || (state_d == S_G2)
                        || (state_d == S_HOP0) || (state_d == S_HOP) || (state_d == S_RIDE)
                        || (state_d == S_ST))
                      || (state == S_G0 && state_d == S_G1);   // the pull-in left out
      open_ack     <= (state_d == S_ST);
      if (state == S_G2 && state_d == S_RIDE)
        level <= cfg_g0_steps;          // U2: a run of RUN_RIDE leaves a few ps: the last level first
      else if (state == S_G2 && state_d == S_HOP0)
        // an unlearned hop settles from gear 0's last level after the lock (T2), from the
        // one before it before the lock (the learning hops)
        level <= lock ? cfg_g0_steps : ((cfg_g0_steps == 2'd0) ? 2'd0 : cfg_g0_steps - 2'd1);
      else if (state_d != S_G0 && state_d != S_HOP0 && state_d != S_RIDE)
        level <= 2'd0;
      else if ((state == S_G0 || state == S_HOP0 || state == S_RIDE) && shift && level != cfg_g0_steps)
        level <= level + 2'd1;          // gear 0's next level: half the gains
      else if (state == S_RIDE && ride_esc && level != 2'd0)
        level <= level - 2'd1;          // the ride's run goes on: double the gain
      case (state_d)
        S_G0, S_HOP0, S_RIDE: begin gear <= 2'd0; acq <= 1'b1; trk <= 1'b1; end
        S_G1, S_HOP:  begin gear <= 2'd1; acq <= 1'b1; trk <= 1'b1; end
        S_G2:         begin gear <= 2'd2; acq <= 1'b0; trk <= 1'b1; end
        default:      begin gear <= 2'd3; acq <= 1'b0; trk <= 1'b0; end
      endcase
    end
  end

  assign state_q = state;
  assign lock_en = (lrn == 3'd4);

endmodule
