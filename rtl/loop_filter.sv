// loop_filter: proportional-integral filter of the detector's decision UPD,
// with three gears, and the coarse hop on fine overflow.
//
// UPD = 1: the reference edge came first (the DCO is slow); it raises the code.
//   s[n]       = +1 if upd_q else -1
//   int[n+1]   = int[n] + s[n] * KI(gear)           fine units x 2^FRAC_BITS
//   prop[n]    = s[n] * KP0 in gear 0, else 0       whole fine units, added to F by dsm
//   in gear 0 both gains are shifted down by seq's level: KP0 >> level, KI0 >> level
//   (KI and KP, and -KI and -KP, are registers, taken an edge ahead from seq's
//   gear_n, level_n and regs' gains after the edge, so that no gain mux and no
//   negation sits before the sums)
//   at a gear step (shift): int[n+1] = win_mean     the window's mean carried across (L3)
//   fine overflow (int[n+1] above FINE_UNITS - M or below M, M = CENTRE_MARGIN
//   in gear 0 of the acquisition (fine centring before tracking), 0 in the other
//   gears and in a hop's settling):
//     C[n+1]   = C[n] +- 1 (saturating 0..63)       C + 1 raises the DCO frequency
//     int[n+1] = int[n+1] -+ S(pair)                keeps the frequency across the hop
//   hop_shift = -S(pair) up, +S(pair) down, on the hop's edge (else 0): gear_window
//   moves its window's sum by it, so its mean stays in one code (R3); it gets the
//   two steps (step_up, step_dn) and each lane's hop (hop_up_l, hop_dn_l) apart,
//   so that it sums its candidates before the decision
// Learned hop step (design review R3, second review case 2): the pair (p, p+1)
// the hop crosses (p = C up, C - 1 down) has the step
//     S(pair)  = max(0, HOP_STEP + 2^7 corr)         corr from the table, else 0
// The table holds the LEARN_PAIRS most recent pairs: valid, pair, corr (7-bit
// signed, 1/8 fine unit: -8.0 .. +7.875 units). A hop in gear 2 keeps its pair,
// direction and the integrator before it (sum: the tracking loop's frequency);
// any other hop drops it. The hop settles (seq: from gear 0 when the pair is
// not in the table, else in gear 1) and at the shift back to gear 2 (learn) the
// window's mean is where the hop should have put the integrator:
//     S        = sum - win_mean (up), win_mean - sum (down)
//     corr     = clip((S - HOP_STEP + 2^6) >>> 7, -64, 63)
// written to the pair's entry (the first that holds it) or else to the entry
// the pointer names (the oldest), which then moves on. hop_known tells seq
// whether the hop's step came from the table. load empties the table.
// Cost: 4 x (1 + 6 + 7 + 17) table (the step S beside corr) + 2 pointer + 28
// pending (valid, pair, direction, 20-bit sum) + 1 hop_known + 2 x (1 + 17) the
// pairs about C, looked up an edge ahead (no table, no adder between C and the
// hop) = 191 flops.
// gear: 0 pull-in (KI0, digital KP0), 1 acquisition (KI1), 2 tracking (KI2),
// 3 park (integrator and coarse code frozen). The analog proportional cell
// (ACQ, TRK) is set by seq from the same gear. model/loop.py (Logic.edge) is
// the same filter in Python.
// upd_q is the ONE flop that captured UPD on clk_fb's falling edge (clkgen);
// the integrator moves on the next rising edge: latency exactly one cycle (R9).
// Timing: upd_q has half a cycle. Every value UPD decides is computed twice, in
// two lanes (g_lane[0]: UPD = 0, g_lane[1]: UPD = 1), from rising-edge state
// alone; upd_q only picks a lane at the registers' D inputs, and the lanes'
// dsm's sum and the hop go out as pairs (dsm_sum_l[u]: if UPD = u) to dsm and
// gear_window, which pick their own lanes the same way. dsm's sum
//   int_d + acc + prop x 2^FRAC_BITS     (acc: dsm's accumulator, none at a load)
// is summed here for each outcome beside the integrator's (acc + prop x 2^10 is
// prop and acc side by side: no adder), so the decision and the clamp only select.
// Clock: clk_fb. Reset: rst_fb_n (C = 32, integrator 16.0 units, table empty).

module loop_filter #(
  parameter int FRAC_BITS  = 10,  // fraction bits of the integrator
  parameter int FINE_UNITS = 32,  // fine bank range, units
  parameter int LEARN_PAIRS = 4   // learned hop steps kept (most recent pairs)
) (
  input  logic               clk_fb,        // loop clock
  input  logic               rst_fb_n,      // synchronised reset, active low
  input  logic               upd_q,         // decision, captured on clk_fb's falling edge
  input  logic [1:0]         gear,          // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  input  logic               shift,         // a gear step this edge: take the window's mean
  input  logic [15:0]        win_mean,      // the window's mean integrator (gear_window)
  input  logic [3:0]         cfg_centre_margin, // gear 0 hops when the integrator leaves M..32-M units
  input  logic               settle,        // a hop's settling (seq HOP0 / HOP): no centring
  input  logic               learn,         // with shift: the settling after a hop in gear 2 ends
  input  logic               load,          // preload coarse code, integrator and hop step this edge
  input  logic [5:0]         load_c,        // preload coarse code
  input  logic [15:0]        load_int,      // preload integrator, fine units x 2^FRAC_BITS (0..32.0)
  input  logic [15:0]        cfg_hop_step,  // design value of the coarse step, fine units x 2^FRAC_BITS
  input  logic [1:0]         gear_n,        // seq: gear after this edge (the gain registers)
  input  logic [1:0]         level_n,       // seq: level after this edge
  input  logic [5:0]         cfg_kp0_n,     // gear 0 digital proportional after this edge, whole fine units (regs)
  input  logic [15:0]        cfg_ki0_n,     // gear 0 integral step after this edge, fine units x 2^FRAC_BITS
  input  logic [15:0]        cfg_ki1_n,     // gear 1 integral step after this edge
  input  logic [15:0]        cfg_ki2_n,     // gear 2 integral step after this edge
  output logic [5:0]         c,             // coarse code to the DCO, 0..63
  output logic [15:0]        int_q,         // integrator, fine units x 2^FRAC_BITS
  input  logic [FRAC_BITS-1:0] dsm_acc,     // dsm's accumulator (acc_q)
  output logic [1:0][17:0]   dsm_sum_l,     // dsm's sum if UPD = 0 / 1: int_d + acc + prop x 2^FRAC_BITS, signed
  output logic [19:0]        step_up,       // S of the pair above C, signed, >= 0 (gear_window, R3)
  output logic [19:0]        step_dn,       // S of the pair below C, signed, >= 0
  output logic [1:0]         hop_up_l,      // this edge hops up if UPD = 0 / 1: hop_shift = -step_up (gear_window)
  output logic [1:0]         hop_dn_l,      // this edge hops down if UPD = 0 / 1: hop_shift = +step_dn
  output logic               hop,           // one-cycle pulse: the coarse code hopped this edge
  output logic               hop_known,     // with hop: its step came from the learned table
  output logic [7:0]         hops           // hops counted since reset, saturating
);

  localparam logic signed [19:0] INT_MAX = 20'(FINE_UNITS * (1 << FRAC_BITS));  // 32.0 units

  localparam int PW = $clog2(LEARN_PAIRS);

  logic [15:0]        hop_step_q;   // design value of the coarse step (HOP_STEP, taken at load)

  // learned table and the pending hop
  logic               t_valid [LEARN_PAIRS];
  logic [5:0]         t_pair  [LEARN_PAIRS];
  logic signed [6:0]  t_corr  [LEARN_PAIRS];
  logic [16:0]        t_step  [LEARN_PAIRS];  // the entry's S = max(0, HOP_STEP + 2^7 corr), kept with corr
  logic [PW-1:0]      t_ptr;        // the oldest entry: written next on a new pair
  logic               pend_v;       // a hop in gear 2 waits for its settling's end
  logic [5:0]         pend_pair;
  logic               pend_up;
  logic signed [19:0] pend_sum;     // the integrator before that hop

  logic               up_hit, dn_hit;    // the pairs above and below C are in the table (registers)
  logic [16:0]        up_step, dn_step;  // their steps S, learned or HOP_STEP (registers)
  logic [3:0][5:0]    lk_key;            // pairs C-2 .. C+1: those of C's next value
  logic [3:0]         lk_hit;            // in the table after this edge's write
  logic [3:0][16:0]   lk_step;           // their steps after this edge's write
  logic               known_d;           // this edge's hop uses a learned step
  logic signed [19:0] s_meas;            // learned step: where the settling put the integrator
  logic signed [20:0] c_diff;            // S - HOP_STEP + half an LSB of corr
  logic signed [13:0] c_raw;             // (S - HOP_STEP) / 2^7, rounded
  logic signed [6:0]  c_new;             // clipped to 7 bits
  logic signed [21:0] s_round;           // HOP_STEP + 2^7 c_raw
  logic signed [21:0] s_clip;            // HOP_STEP + 2^7 c_new
  logic [16:0]        s_new;             // max(0, s_clip): the entry's step
  logic               w_hit;             // the pending pair is in the table
  logic [PW-1:0]      w_idx;             // entry to write at learn
  logic               do_learn;          // learn this edge

  logic signed [19:0] ki;        // integral step of the gear in force (register)
  logic signed [7:0]  kp;        // digital proportional step (gear 0), whole fine units (register)
  logic signed [19:0] ki_neg;    // -ki (register: no negation before the sums)
  logic signed [7:0]  kp_neg;    // -kp (register)
  logic signed [19:0] ki_n;      // ki after this edge, from seq's next gear and level and regs' next gains
  logic signed [19:0] ki_neg_n;  // -ki after this edge (each gain negated before the gear's mux)
  logic signed [7:0]  kp_neg_n;  // -kp after this edge
  logic [3:0][19:0]   ki0_neg_l; // -(KI0 >> l) for the four levels l, signed
  logic signed [7:0]  kp_n;      // kp after this edge
  logic               run;       // gear 0..2: the loop filter runs
  logic signed [19:0] hi;        // upper hop threshold, 2^-FRAC_BITS units
  logic signed [19:0] lo;        // lower hop threshold

  // first table entry holding a pair (lowest index first: the same entry is read and written)
  always_comb begin
    w_hit  = 1'b0; w_idx   = t_ptr;
    for (int i = LEARN_PAIRS - 1; i >= 0; i--) begin
      if (t_valid[i] && t_pair[i] == pend_pair)  begin w_hit  = 1'b1; w_idx   = PW'(i); end
    end
    // the steps of the pairs above and below C are registers, looked up one edge
    // ahead (below): no table and no adder between C and the hop
    step_up = {3'd0, up_step};
    step_dn = {3'd0, dn_step};
    // the learned step at the settling's end
    s_meas = pend_up ? (pend_sum - $signed({4'd0, win_mean})) : ($signed({4'd0, win_mean}) - pend_sum);
    c_diff = 21'(s_meas) - $signed({5'd0, hop_step_q}) + 21'sd64;
    c_raw  = 14'(c_diff >>> 7);
    if (c_raw > 14'sd63)       c_new = 7'sd63;
    else if (c_raw < -14'sd64) c_new = -7'sd64;
    else                       c_new = 7'(c_raw);
    // the new entry's step, max(0, HOP_STEP + 2^7 c_new): the three outcomes of the
    // clip summed beside it (2^7 c_raw is c_diff with its 7 low bits cleared)
    s_round = $signed({6'd0, hop_step_q}) + 22'(c_diff & ~21'sd127);
    if (c_raw > 14'sd63)       s_clip = $signed({6'd0, hop_step_q}) + 22'sd8064;
    else if (c_raw < -14'sd64) s_clip = $signed({6'd0, hop_step_q}) - 22'sd8192;
    else                       s_clip = s_round;
    s_new = (s_clip < 0) ? 17'd0 : s_clip[16:0];
    do_learn = shift && learn && pend_v;
  end

  // The table after this edge, read for the pairs C-2 .. C+1: C moves by one at
  // most (a load empties the table). The pairs are unique in the table; the write
  // at learn gives pend_pair its new step and, when it takes the oldest entry,
  // drops the pair that entry held.
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      lk_key[k]  = c + 6'(k) - 6'd2;
      lk_hit[k]  = 1'b0;
      lk_step[k] = {1'b0, hop_step_q};
      for (int i = LEARN_PAIRS - 1; i >= 0; i--)
        if (t_valid[i] && t_pair[i] == lk_key[k]) begin lk_hit[k] = 1'b1; lk_step[k] = t_step[i]; end
      if (do_learn) begin
        if (pend_pair == lk_key[k]) begin
          lk_hit[k]  = 1'b1;
          lk_step[k] = s_new;
        end else if (!w_hit && t_valid[t_ptr] && t_pair[t_ptr] == lk_key[k]) begin
          lk_hit[k]  = 1'b0;
          lk_step[k] = {1'b0, hop_step_q};
        end
      end
    end
  end

  // lane-independent: the gear's gains (registers, chosen an edge ahead) and the hop thresholds
  always_comb begin
    run = (gear != 2'd3);
    case (gear_n)
      2'd0:    ki_n = $signed({4'd0, cfg_ki0_n >> level_n});
      2'd1:    ki_n = $signed({4'd0, cfg_ki1_n});
      2'd2:    ki_n = $signed({4'd0, cfg_ki2_n});
      default: ki_n = 20'sd0;
    endcase
    kp_n = (gear_n == 2'd0) ? $signed({2'b00, cfg_kp0_n >> level_n}) : 8'sd0;
    // gear 0's four levels negated before level_n and gear_n pick one (both come late)
    for (int l = 0; l < 4; l++) ki0_neg_l[l] = -$signed({4'd0, cfg_ki0_n >> l});
    case (gear_n)
      2'd0:    ki_neg_n = ki0_neg_l[level_n];
      2'd1:    ki_neg_n = -$signed({4'd0, cfg_ki1_n});
      2'd2:    ki_neg_n = -$signed({4'd0, cfg_ki2_n});
      default: ki_neg_n = 20'sd0;
    endcase
    kp_neg_n = (gear_n == 2'd0) ? -$signed({2'b00, cfg_kp0_n >> level_n}) : 8'sd0;
    lo = (gear == 2'd0 && !settle) ? $signed({6'd0, cfg_centre_margin, 10'd0}) : 20'sd0;
    hi = INT_MAX - lo;
  end

  // the integrator's clamp to 0..32.0 units: a saturated coarse code (or a step too
  // small) holds it at the end
  function automatic logic signed [19:0] clamp_int(input logic signed [19:0] x);
    if (x > INT_MAX)  return INT_MAX;
    else if (x < 0)   return 20'sd0;
    else              return x;
  endfunction

  // dsm's sum for a candidate x of the integrator, t = x + accp: the clamp's ends
  // give INT_MAX + accp and accp
  function automatic logic signed [19:0] clamp_dsm(input logic signed [19:0] x,
                                                   input logic signed [19:0] t,
                                                   input logic signed [19:0] accp);
    if (x > INT_MAX)  return INT_MAX + accp;
    else if (x < 0)   return accp;
    else              return t;
  endfunction

  // The two lanes: this edge's filter for UPD = u.
  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic signed [19:0] kis;      // this lane's integral step, +-KI
    logic signed [19:0] sum;      // integrator plus step, before the overflow check
    logic signed [19:0] sum_up;   // sum - S (a hop up), summed beside sum
    logic signed [19:0] sum_dn;   // sum + S (a hop down)
    logic signed [19:0] next;     // integrator after a hop and the clamp
    logic               up;       // the fine range is exhausted upwards
    logic signed [7:0]  prop_r;   // the proportional term while running, +-KP
    logic signed [19:0] accp;     // acc + prop_r x 2^FRAC_BITS: the two side by side
    logic signed [19:0] t_sum;    // dsm's sum for each outcome, before the clamp
    logic signed [19:0] t_up;
    logic signed [19:0] t_dn;
    logic signed [19:0] dsm_r;    // dsm's sum while running, after the clamp
    logic signed [19:0] dsm_n;    // dsm's sum
    logic [5:0]         c_d;      // coarse code after a hop
    logic               hop_d;    // a hop happens this edge
    logic               known_d;  // that hop uses a learned step
    logic               take;     // the hop is taken (running, no gear step, no load)
    logic [15:0]        int_n;    // integrator's next value
    logic               hup_n;    // the hop taken, up (hop_shift = -step_up)
    logic               hdn_n;    // the hop taken, down (hop_shift = +step_dn)
    logic [5:0]         c_n;      // the registers' next values (not load)
    logic               known_n;
    logic [7:0]         hops_n;
    logic               pend_v_n;
    logic [5:0]         pend_pair_n;
    logic               pend_up_n;
    logic signed [19:0] pend_sum_n;
    logic               mv_up;        // C moves up this edge
    logic               mv_dn;        // C moves down this edge
    logic               up_hit_n;     // the pairs about C's next value, from the lookup
    logic [16:0]        up_step_n;
    logic               dn_hit_n;
    logic [16:0]        dn_step_n;
    always_comb begin
      // the three outcomes summed at once, each clamped on its own; the decision selects
      // (each one sum of its addends, ordered so that no two share a partial sum)
      kis     = (u == 1) ? ki : ki_neg;
      sum     = $signed({4'd0, int_q}) + kis;
      sum_up  = kis + $signed({4'd0, int_q}) - $signed(step_up);
      sum_dn  = $signed(step_dn) + $signed({4'd0, int_q}) + kis;
      prop_r  = (u == 1) ? kp : kp_neg;
      accp    = $signed({{(20 - 8 - FRAC_BITS){prop_r[7]}}, prop_r, dsm_acc});
      t_sum   = accp + $signed({4'd0, int_q}) + kis;
      t_up    = accp + kis + $signed({4'd0, int_q}) - $signed(step_up);
      t_dn    = $signed(step_dn) + accp + kis + $signed({4'd0, int_q});
      up      = (sum > hi);
      next    = clamp_int(sum);
      dsm_r   = clamp_dsm(sum, t_sum, accp);
      c_d     = c;
      hop_d   = 1'b0;
      known_d = 1'b0;
      if (up) begin                      // fine range exhausted upwards: next coarse code up
        if (c != 6'd63) begin
          c_d     = c + 6'd1;
          next    = clamp_int(sum_up);
          dsm_r   = clamp_dsm(sum_up, t_up, accp);
          hop_d   = 1'b1;
          known_d = up_hit;
        end
      end else if (sum < lo) begin       // fine range exhausted downwards: next coarse code down
        if (c != 6'd0) begin
          c_d     = c - 6'd1;
          next    = clamp_int(sum_dn);
          dsm_r   = clamp_dsm(sum_dn, t_dn, accp);
          hop_d   = 1'b1;
          known_d = dn_hit;
        end
      end
      take = run && !shift && hop_d;
      // The step this edge's hop takes (before the clamp): gear_window moves its sum by it,
      // so a window across the hop averages in the new code (R3). Only when the hop is taken.
      hup_n   = !load && take && up;
      hdn_n   = !load && take && !up;
      c_n     = (run && !shift) ? c_d : c;
      known_n = take & known_d;
      hops_n  = (take && hops != 8'hff) ? hops + 8'd1 : hops;
      // a hop in tracking waits for its settling's end; any other hop drops it
      // (do_learn needs a gear step, so it never meets a hop taken)
      pend_v_n    = take ? (gear == 2'd2) : (do_learn ? 1'b0 : pend_v);
      pend_pair_n = take ? (up ? c : c - 6'd1) : pend_pair;
      pend_up_n   = take ? up : pend_up;
      pend_sum_n  = take ? sum : pend_sum;
      mv_up       = take && up;
      mv_dn       = take && !up;
      up_hit_n    = mv_up ? lk_hit[3]  : (mv_dn ? lk_hit[1]  : lk_hit[2]);
      up_step_n   = mv_up ? lk_step[3] : (mv_dn ? lk_step[1] : lk_step[2]);
      dn_hit_n    = mv_up ? lk_hit[2]  : (mv_dn ? lk_hit[0]  : lk_hit[1]);
      dn_step_n   = mv_up ? lk_step[2] : (mv_dn ? lk_step[0] : lk_step[1]);
      if (load) begin                      // no accumulator, no proportional term
        int_n = load_int;
        dsm_n = $signed({4'd0, load_int});
      end else if (shift) begin            // no proportional term
        int_n = win_mean;
        dsm_n = $signed({4'd0, win_mean}) + $signed({10'd0, dsm_acc});
      end else if (run) begin
        int_n = next[15:0];                // 0..32.0 after the clamp
        dsm_n = dsm_r;
      end else begin
        int_n = int_q;
        dsm_n = $signed({4'd0, int_q}) + $signed({10'd0, dsm_acc});
      end
    end
  end

  assign dsm_sum_l   = {g_lane[1].dsm_n[17:0], g_lane[0].dsm_n[17:0]};
  assign hop_up_l    = {g_lane[1].hup_n,   g_lane[0].hup_n};
  assign hop_dn_l    = {g_lane[1].hdn_n,   g_lane[0].hdn_n};

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      int_q      <= 16'(INT_MAX >>> 1);   // mid: 16.0 units
      c          <= 6'd32;                // mid coarse code
      ki         <= 20'sd0;               // parked (seq's gear 3 at reset)
      kp         <= 8'sd0;
      ki_neg     <= 20'sd0;
      kp_neg     <= 8'sd0;
      hop_step_q <= reg_defaults_pkg::HOP_STEP_RST;  // the design value of one coarse step
      hop        <= 1'b0;
      hop_known  <= 1'b0;
      hops       <= 8'd0;
      t_ptr      <= '0;
      pend_v     <= 1'b0;
      pend_pair  <= 6'd0;
      pend_up    <= 1'b0;
      pend_sum   <= 20'sd0;
      up_hit     <= 1'b0;                 // the table is empty
      dn_hit     <= 1'b0;
      up_step    <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      dn_step    <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      for (int i = 0; i < LEARN_PAIRS; i++) begin
        t_valid[i] <= 1'b0;
        t_pair[i]  <= 6'd0;
        t_corr[i]  <= 7'sd0;
        t_step[i]  <= 17'd0;
      end
    end else if (load) begin
      ki         <= ki_n;
      kp         <= kp_n;
      ki_neg     <= ki_neg_n;
      kp_neg     <= kp_neg_n;
      int_q      <= load_int;
      c          <= load_c;
      hop_step_q <= cfg_hop_step;
      hop        <= 1'b0;
      hop_known  <= 1'b0;
      t_ptr      <= '0;
      pend_v     <= 1'b0;
      up_hit     <= 1'b0;                 // the table is emptied
      dn_hit     <= 1'b0;
      up_step    <= {1'b0, cfg_hop_step};
      dn_step    <= {1'b0, cfg_hop_step};
      for (int i = 0; i < LEARN_PAIRS; i++) t_valid[i] <= 1'b0;
    end else begin
      ki         <= ki_n;
      kp         <= kp_n;
      ki_neg     <= ki_neg_n;
      kp_neg     <= kp_neg_n;
      // upd_q picks the lane at each register's D input (R9: the flow buffers its fanout)
      int_q      <= upd_q ? g_lane[1].int_n       : g_lane[0].int_n;
      c          <= upd_q ? g_lane[1].c_n         : g_lane[0].c_n;
      hop        <= upd_q ? g_lane[1].take        : g_lane[0].take;
      hop_known  <= upd_q ? g_lane[1].known_n     : g_lane[0].known_n;
      hops       <= upd_q ? g_lane[1].hops_n      : g_lane[0].hops_n;
      pend_v     <= upd_q ? g_lane[1].pend_v_n    : g_lane[0].pend_v_n;
      pend_pair  <= upd_q ? g_lane[1].pend_pair_n : g_lane[0].pend_pair_n;
      pend_up    <= upd_q ? g_lane[1].pend_up_n   : g_lane[0].pend_up_n;
      pend_sum   <= upd_q ? g_lane[1].pend_sum_n  : g_lane[0].pend_sum_n;
      up_hit     <= upd_q ? g_lane[1].up_hit_n    : g_lane[0].up_hit_n;
      up_step    <= upd_q ? g_lane[1].up_step_n   : g_lane[0].up_step_n;
      dn_hit     <= upd_q ? g_lane[1].dn_hit_n    : g_lane[0].dn_hit_n;
      dn_step    <= upd_q ? g_lane[1].dn_step_n   : g_lane[0].dn_step_n;
      // the table learns at a gear step, which no decision changes
      if (do_learn) begin
        t_valid[w_idx] <= 1'b1;
        t_pair[w_idx]  <= pend_pair;
        t_corr[w_idx]  <= c_new;
        t_step[w_idx]  <= s_new;
        if (!w_hit) t_ptr <= (t_ptr == PW'(LEARN_PAIRS - 1)) ? '0 : t_ptr + 1'b1;
      end
    end
  end

endmodule
