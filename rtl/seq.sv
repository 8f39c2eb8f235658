// seq: the start-up and gear sequencer. From reset it waits for the configuration,
// loads the codes (preload, or mid codes and the band search) and re-phases, then
// steps gear 0's levels, gear 1 and gear 2 on gear_window's rule, settles coarse hops
// in tracking (HOP0, HOP), rides long runs through (RIDE) and makes the learning hops
// before the lock. Loss of lock re-phases; a lost reference (LOST) or the self-test
// (ST) parks the loop, and no band in reach parks it until the next reset (NOBAND).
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
      S_SLOAD:    if (no_band) state_d = S_NOBAND;     // no band: no loop, no lock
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
        lrn <= 3'd0;                     // a re-phase: learn what the table lacks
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
        level <= cfg_g0_steps;          // a run of RUN_RIDE leaves a few ps: the last level first
      else if (state == S_G2 && state_d == S_HOP0)
        // an unlearned hop settles from gear 0's last level after the lock, from the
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
