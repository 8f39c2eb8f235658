// loop_filter: the proportional-integral filter of the detector's decision UPD in
// three gears, and the coarse hop when the integrator leaves the fine range, with the
// hop steps learned per code pair. Every register that UPD decides is computed for
// both decisions (lanes) from rising-edge registers and upd_q only selects at its D
// input; KI (and KI + KP0 2^10 for dsm), the hop steps about C and the centring flag
// are registers taken an edge ahead, and the pending hop's parts of the learn a
// register after the hop. Equations and history: docs/blocks/logic.md, docs/notes/rtl-module-headers.md.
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
  input  logic               ride,          // seq RIDE: the integrator holds (integral step 0)
  input  logic               ride_go,       // this edge enters RIDE: the integrator takes tracking's mean
  input  logic               ride_keep,     // with ride_go: a repeated ride keeps the integrator
  input  logic               force_up,      // seq: a learning hop up this edge (gear 2 only)
  input  logic               force_dn,      // seq: a learning hop down this edge (gear 2 only)
  output logic               can_up,        // the pair above C is not learned and a hop up lands LEARN_MARGIN inside
  output logic               can_dn,        // the same for the pair below C
  input  logic               load,          // preload coarse code, integrator and hop step this edge
  input  logic [5:0]         load_c,        // preload coarse code
  input  logic [15:0]        load_int,      // preload integrator, fine units x 2^FRAC_BITS (0..32.0)
  input  logic [15:0]        cfg_hop_step,  // design value of the coarse step, fine units x 2^FRAC_BITS
  input  logic [1:0]         gear_n,        // seq: gear after this edge
  input  logic [1:0]         level_n,       // seq: level after this edge
  input  logic               ride_n,        // seq: ride after this edge
  input  logic               settle_n,      // seq: settle after this edge
  input  logic [5:0]         cfg_kp0_n,     // KP0 after this edge
  input  logic [15:0]        cfg_ki0_n,     // gear 0 integral step after this edge, fine units x 2^FRAC_BITS
  input  logic [15:0]        cfg_ki1_n,     // gear 1 integral step after this edge
  input  logic [15:0]        cfg_ki2_n,     // gear 2 integral step after this edge
  output logic [5:0]         c,             // coarse code to the DCO, 0..63
  output logic [15:0]        int_q,         // integrator, fine units x 2^FRAC_BITS
  output logic               int_step,      // the integrator takes its step this edge unless it shifts (dsm's lanes)
  output logic signed [19:0] kk_q,          // KI of the gear in force plus the digital proportional's size,
                                            // KP0 >> level in gear 0 (else 0), x 2^FRAC_BITS (register: dsm's sums)
  output logic [15:0]        int_ns,        // the integrator's next value on an edge with no step and no shift
  output logic [1:0]         hop_up_l,      // per lane (bit u: UPD = u), a hop up if this edge steps (gear_window, R3; dsm)
  output logic [1:0]         hop_dn_l,      // per lane, a hop down if this edge steps
  output logic signed [19:0] step_up,       // S of the pair above C (gear_window moves its sum by -S at a hop up)
  output logic signed [19:0] step_dn,       // S of the pair below C (+S at a hop down)
  output logic               hop,           // one-cycle pulse: the coarse code hopped this edge
  output logic               hop_known,     // with hop: its step came from the learned table
  output logic [7:0]         hops           // hops counted since reset, saturating
);

  localparam logic signed [19:0] INT_MAX = 20'(FINE_UNITS * (1 << FRAC_BITS));  // 32.0 units

  localparam int PW = $clog2(LEARN_PAIRS);
  localparam int AVG_LOG2 = 7;
  localparam logic signed [19:0] LEARN_MARGIN = 20'sd2048;  // 2 units: a learning hop's landing inside the range (model/loop.py)  // tracking's mean integrator: first order over 2^7 cycles (model/loop.py AVG_LOG2)

  // the integrator's range: 0 .. 32.0 units (coarse code saturated, or a step too small)
  function automatic logic signed [19:0] clamp(input logic signed [19:0] v);
    return (v > INT_MAX) ? INT_MAX : ((v < 0) ? 20'sd0 : v);
  endfunction

  logic [15+AVG_LOG2:0] avg_q;  // tracking's mean integrator, 2^-AVG_LOG2 LSB
  logic [15:0]          avg_int;  // its whole LSB
  // a continuous assignment (not in always_comb) for the part select: Icarus keeps exact sensitivities
  assign avg_int = avg_q[15+AVG_LOG2:AVG_LOG2];

  logic [15:0]        hop_step_q;   // design value of the coarse step (HOP_STEP, taken at load)

  // learned table and the pending hop
  logic               t_valid [LEARN_PAIRS];
  logic [5:0]         t_pair  [LEARN_PAIRS];
  logic signed [6:0]  t_corr  [LEARN_PAIRS];
  logic [PW-1:0]      t_ptr;        // the oldest entry: written next on a new pair
  logic               pend_v;       // a hop in gear 2 waits for its settling's end
  logic [5:0]         pend_pair;
  logic               pend_up;
  logic signed [19:0] pend_sum;     // the integrator before that hop
  logic signed [6:0]  last_corr;    // the last correction learned: the estimate for a pair not in the table

  logic               centring;          // gear 0 of the acquisition: centring hops by HOP_STEP (register)
  logic               up_hit, dn_hit;    // the pairs above and below C are in the table (registers)
  logic [16:0]        up_ls, dn_ls;      // their learned steps S (registers)
  logic [16:0]        es_up, es_dn;      // the steps a hop takes: HOP_STEP while centring, else up_ls, dn_ls
  logic [16:0]        up_ls_x, dn_ls_x;  // up_ls and dn_ls after this edge
  logic               cent_x;            // centring after this edge
  logic [3:0][5:0]    lk_key;            // pairs C-2 .. C+1: those of C's next value
  logic [3:0]         lk_hit;            // in the table after this edge's write
  logic signed [6:0]  lk_corr [4];       // their corrections after the write
  logic signed [20:0] lk_sum  [4];       // HOP_STEP + 2^7 corr
  logic [3:0][16:0]   lk_step;           // max(0, lk_sum)
  logic [3:0]         lk_told;           // in the table before the write
  logic [3:0]         lk_pk, lk_ow;      // a learn gives it the new step / drops it
  logic [3:0]         lw_hit;            // pairs C (2) and C - 1 (1) in the table after a learn
  logic [3:0][16:0]   lw_step;           // their steps after a learn
  logic signed [20:0] sr_up, sr_dn;      // HOP_STEP + 2^7 c_raw for a hop up / down
  logic signed [20:0] s_raw, s_lsum;     // the new entry's step before max(0, .); the last one's
  logic [16:0]        s_new, s_last;     // the step learned this edge; the last learned step
  logic               known_d;           // this edge's hop uses a learned step
  logic signed [20:0] cd_up, cd_dn;      // c_diff of a hop up and of a hop down
  logic signed [20:0] c_diff;            // S - HOP_STEP + half an LSB of corr
  // the pending hop's parts of the learn's sums, registers taken on the edge after the hop
  // (pend_sum, pend_up and HOP_STEP then hold until the learn, a settling window later)
  logic               gclk_pend;         // clk_fb on the edge after a hop (clk_gate)
  logic signed [20:0] lb_q, lb_n;        // c_diff less the mean's part: +-pend_sum - HOP_STEP + 2^6
  logic signed [20:0] pb_q, pb_n;        // S + 2^6 less the mean's part: +-pend_sum + 2^6
  logic signed [20:0] th_hi_q, th_hi_n;  // the mean at which c_diff reaches 2^13 (corr clipped at 63)
  logic signed [20:0] th_lo_q, th_lo_n;  // the mean beyond which c_diff falls below -2^13 (corr -64)
  logic               c_hi, c_lo;        // the learn's correction clipped at 63 / -64
  logic signed [13:0] c_raw;             // (S - HOP_STEP) / 2^7, rounded
  logic signed [6:0]  c_new;             // clipped to 7 bits
  logic               w_hit;             // the pending pair is in the table
  logic [PW-1:0]      w_idx;             // entry to write at learn
  logic               do_learn;          // learn this edge

  logic signed [19:0] ki;        // integral step of the gear in force (a register: no mux before the sums)
  logic signed [19:0] ki_n;      // ki after this edge
  logic [5:0]         kp_n;      // the digital proportional's size after this edge
  logic signed [19:0] kk_n;      // kk_q after this edge
  logic signed [19:0] sum;       // integrator plus step, before the overflow check (UPD's lane)
  logic [15:0]        int_d;     // integrator's next value (UPD's lane)
  logic               step;      // the integrator takes a step this edge (no load, shift or ride start)
  logic [5:0]         c_d;       // coarse code after a hop
  logic               hop_d;     // a hop happens this edge
  logic               up_d;      // the hop (if any) goes up
  logic               run;       // gear 0..2: the loop filter runs
  logic signed [19:0] lo;        // lower hop threshold

  // the write at learn: the entry of the pending pair (lowest index first), else the oldest
  always_comb begin
    w_hit = 1'b0; w_idx = t_ptr;
    for (int i = LEARN_PAIRS - 1; i >= 0; i--)
      if (t_valid[i] && t_pair[i] == pend_pair) begin w_hit = 1'b1; w_idx = PW'(i); end
    // the learned step at the settling's end
    // c_diff = S - HOP_STEP + 2^6, S = pend_sum - win_mean (up) or win_mean - pend_sum (down):
    // each one sum of its addends, the direction only selects
    // (each a sum of the mean and one register: lb_q, pb_q and the thresholds hold the
    // pending hop's sum and HOP_STEP; the clip's tests compare the mean with a register)
    cd_up  = lb_q - $signed({5'd0, win_mean});
    cd_dn  = lb_q + $signed({5'd0, win_mean});
    c_diff = pend_up ? cd_up : cd_dn;
    c_hi   = pend_up ? ($signed({5'd0, win_mean}) <= th_hi_q) : ($signed({5'd0, win_mean}) >= th_hi_q);
    c_lo   = pend_up ? ($signed({5'd0, win_mean}) >  th_lo_q) : ($signed({5'd0, win_mean}) <  th_lo_q);
    c_raw  = 14'(c_diff >>> 7);
    if (c_hi)      c_new = 7'sd63;
    else if (c_lo) c_new = -7'sd64;
    else           c_new = 7'(c_raw);
    do_learn = shift && learn && pend_v;
    // gear 0's centring hops (acquisition) move by HOP_STEP alone: with the learned steps a
    // relock after the learning hopped more and locked later (docs/notes/loop-learn-before-lock.md)
    // (registers, es_up and es_dn, taken with the centring flag: no mux before the sums)
    step_up = $signed({3'd0, es_up});
    step_dn = $signed({3'd0, es_dn});
    // learning hops before the lock (seq): the pair not learned yet, the landing inside
    can_up = (c != 6'd63) && !up_hit && ($signed({4'd0, int_q}) - step_up >= LEARN_MARGIN);
    can_dn = (c != 6'd0)  && !dn_hit && ($signed({4'd0, int_q}) + step_dn <= INT_MAX - LEARN_MARGIN);
  end

  // The steps of the pairs above and below C are registers (up_ls, dn_ls and their hits),
  // looked up an edge ahead in the table after this edge's write, for the pairs C-2 .. C+1
  // that C's next value needs: no table and no adder between C and the hop.
  //   S(pair) = max(0, HOP_STEP + 2^7 corr), corr the entry's, else the last learned
  // The step learned this edge, from c_diff without its clip and shift in series:
  //   HOP_STEP + 2^7 c_raw = S + 2^6 - (c_diff mod 2^7)
  always_comb begin
    sr_up   = pb_q - $signed({5'd0, win_mean}) - $signed({14'd0, cd_up[6:0]});
    sr_dn   = pb_q + $signed({5'd0, win_mean}) - $signed({14'd0, cd_dn[6:0]});
    if (c_hi)      s_raw = $signed({5'd0, hop_step_q}) + 21'sd8064;   // corr 63
    else if (c_lo) s_raw = $signed({5'd0, hop_step_q}) - 21'sd8192;   // corr -64
    else           s_raw = pend_up ? sr_up : sr_dn;
    s_new   = (s_raw < 0) ? 17'd0 : s_raw[16:0];
    s_lsum  = $signed({5'd0, hop_step_q}) + (21'(last_corr) <<< 7);
    s_last  = (s_lsum < 0) ? 17'd0 : s_lsum[16:0];
    for (int k = 0; k < 4; k++) begin
      lk_key[k]  = c + 6'(k) - 6'd2;
      lk_told[k] = 1'b0;
      lk_corr[k] = last_corr;
      for (int i = LEARN_PAIRS - 1; i >= 0; i--)
        if (t_valid[i] && t_pair[i] == lk_key[k]) begin lk_told[k] = 1'b1; lk_corr[k] = t_corr[i]; end
      lk_sum[k]  = $signed({5'd0, hop_step_q}) + (21'(lk_corr[k]) <<< 7);
      // the write: the pending pair takes the new step; the oldest entry, when taken by a
      // new pair, drops its own; a pair not in the table takes the last learned
      lk_hit[k]  = lk_told[k];
      lk_step[k] = lk_told[k] ? ((lk_sum[k] < 0) ? 17'd0 : lk_sum[k][16:0]) : s_last;
    end
    // A learn (at a gear step: no hop, C stays) writes the table: the pairs C and C - 1
    // after the write, which go to the registers directly, past the lanes. The pending
    // pair takes the new step; the oldest entry, when a new pair takes it, drops its
    // own; a pair not in the table takes the last learned (now the new one).
    for (int k = 1; k <= 2; k++) begin
      lk_pk[k] = (pend_pair == lk_key[k]);
      lk_ow[k] = !w_hit && t_valid[t_ptr] && (t_pair[t_ptr] == lk_key[k]);
      lw_hit[k]  = lk_pk[k] || (lk_told[k] && !lk_ow[k]);
      lw_step[k] = (lk_told[k] && !lk_ow[k] && !lk_pk[k]) ? lk_step[k] : s_new;
    end
    lk_pk[0] = 1'b0; lk_pk[3] = 1'b0; lk_ow[0] = 1'b0; lk_ow[3] = 1'b0;
    lw_hit[0] = 1'b0; lw_hit[3] = 1'b0; lw_step[0] = '0; lw_step[3] = '0;
  end

  // the gain of the gear in force and the hop thresholds: rising-edge registers only
  always_comb begin
    run = (gear != 2'd3);
    // the gain after this edge, from seq's gear, level and ride and regs' gains after it
    if (ride_n) ki_n = 20'sd0;
    else case (gear_n)
      2'd0:    ki_n = $signed({4'd0, cfg_ki0_n >> level_n});
      2'd1:    ki_n = $signed({4'd0, cfg_ki1_n});
      2'd2:    ki_n = $signed({4'd0, cfg_ki2_n});
      default: ki_n = 20'sd0;
    endcase
    lo    = $signed({6'd0, cfg_centre_margin & {4{centring}}, 10'd0});
    step  = run && !load && !shift && !ride_go;   // the integrator takes a step this edge
    // the digital proportional's size after this edge (gear 0: KP0 >> level), added to the
    // gain in one register for dsm's lanes (one addend fewer in each of its sums)
    kp_n  = (gear_n == 2'd0) ? (cfg_kp0_n >> level_n) : 6'd0;
    kk_n  = ki_n + $signed({4'd0, kp_n, 10'd0});
    int_step = run && !load && !ride_go;          // (a shift: dsm selects it on its own, last)
  end

  // Both outcomes of UPD (lane u: UPD = u) from rising-edge registers; upd_q only
  // selects between them at the registers' D inputs (R9's half cycle, review U3).
  // Each lane sums its three candidates (no hop, hop up, hop down) at once and
  // clamps each, so the hop decision only selects.
  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic signed [19:0] sum;     // integrator plus step, before the overflow check
    logic signed [19:0] s_up;    // sum less the step of the pair above
    logic signed [19:0] s_dn;    // sum plus the step of the pair below
    logic signed [19:0] t_hi;    // sum - hi - 1 (hi = INT_MAX - lo): its sign says sum <= hi
    logic signed [19:0] t_lo;    // sum - lo: its sign says sum < lo
    logic signed [19:0] next;    // integrator after a hop and the clamp
    logic [15:0]        int_n;   // int_q after this edge
    logic [5:0]         c_d;     // coarse code after a hop
    logic               hop_d;   // a hop happens this edge
    logic               up_d;    // the hop (if any) goes up
    logic               known_d; // the hop's step came from the table
    logic               hop_up;  // a hop up is taken this edge (gear_window, R3)
    logic               hop_dn;  // a hop down is taken this edge
    logic               hop_up_r, hop_dn_r;  // the same on an edge with a step
    logic               up_hit_n, dn_hit_n;  // the pairs about C's next value
    logic [16:0]        up_ls_n, dn_ls_n;
    always_comb begin
      // each candidate and each threshold test one sum of its addends (a carry-save tree
      // and one carry chain): sum > hi <=> sum + ~hi >= 0, sum < lo <=> sum - lo < 0
      // (the addends ordered so that no two share a partial sum: a shared one
      // splits a sum into two carry chains)
      if (u) begin
        sum   = $signed({4'd0, int_q}) + ki;
        s_up  = ki - step_up + $signed({4'd0, int_q});
        s_dn  = step_dn + ki + $signed({4'd0, int_q});
        t_hi  = lo + ki + $signed({4'd0, int_q}) - (INT_MAX + 20'sd1);
        t_lo  = ki - lo + $signed({4'd0, int_q});
      end else begin
        sum   = $signed({4'd0, int_q}) - ki;
        s_up  = $signed({4'd0, int_q}) - (ki + step_up);
        s_dn  = step_dn - ki + $signed({4'd0, int_q});
        t_hi  = lo - ki + $signed({4'd0, int_q}) - (INT_MAX + 20'sd1);
        t_lo  = $signed({4'd0, int_q}) - (lo + ki);
      end
      next    = clamp(sum);
      c_d     = c;
      hop_d   = 1'b0;
      known_d = 1'b0;
      up_d    = !t_hi[19] || (force_up && gear == 2'd2);
      if (up_d) begin                  // fine range exhausted upwards (or a learning hop): next code up
        if (c != 6'd63) begin
          c_d = c + 6'd1; next = clamp(s_up); hop_d = 1'b1; known_d = up_hit;
        end
      end else if (t_lo[19] || (force_dn && gear == 2'd2)) begin   // downwards: next code down
        if (c != 6'd0) begin
          c_d = c - 6'd1; next = clamp(s_dn); hop_d = 1'b1; known_d = dn_hit;
        end
      end
      hop_up = step && hop_d && up_d;
      hop_dn = step && hop_d && !up_d;
      hop_up_r = hop_d && up_d;        // (for dsm and gear_window: an edge with no step
      hop_dn_r = hop_d && !up_d;       // takes neither's lanes, so the step stays off them)
      up_hit_n = hop_up ? lk_hit[3]  : (hop_dn ? lk_hit[1]  : lk_hit[2]);
      up_ls_n  = hop_up ? lk_step[3] : (hop_dn ? lk_step[1] : lk_step[2]);
      dn_hit_n = hop_up ? lk_hit[2]  : (hop_dn ? lk_hit[0]  : lk_hit[1]);
      dn_ls_n  = hop_up ? lk_step[2] : (hop_dn ? lk_step[0] : lk_step[1]);
      if (load)         int_n = load_int;
      else if (ride_go) int_n = ride_keep ? int_q : avg_int;
      else if (shift)   int_n = win_mean;
      else if (run)     int_n = next[15:0];
      else              int_n = int_q;
    end
  end

  assign up_ls_x = do_learn ? lw_step[2] : (upd_q ? g_lane[1].up_ls_n : g_lane[0].up_ls_n);
  assign dn_ls_x = do_learn ? lw_step[1] : (upd_q ? g_lane[1].dn_ls_n : g_lane[0].dn_ls_n);
  assign cent_x  = (gear_n == 2'd0) && !settle_n;

  // the integrator's next value on an edge with no step (load, ride start, park)
  always_comb begin
    if (load)         int_ns = load_int;
    else if (ride_go) int_ns = ride_keep ? int_q : avg_int;
    else              int_ns = int_q;     // (a shift's win_mean: dsm takes it on its own)
  end

  // The pending hop's parts of the learn, from pend_sum, pend_up and HOP_STEP, taken on
  // the edge after each hop (its flag hop) on a gated clock: a learn comes a settling
  // window after the hop that set pend_v, and a load (HOP_STEP) drops pend_v.
  //   up:   c_diff = lb - mean, lb = pend_sum - HOP_STEP + 2^6;  S + 2^6 = pb - mean, pb = pend_sum + 2^6
  //   down: c_diff = lb + mean, lb = -pend_sum - HOP_STEP + 2^6; S + 2^6 = pb + mean, pb = 2^6 - pend_sum
  //   corr 63 when c_diff >= 2^13: up mean <= lb - 2^13, down mean >= 2^13 - lb (th_hi)
  //   corr -64 when c_diff < -2^13: up mean > lb + 2^13, down mean < -2^13 - lb (th_lo)
  always_comb begin
    lb_n    = (pend_up ? 21'(pend_sum) : -21'(pend_sum)) - $signed({5'd0, hop_step_q}) + 21'sd64;
    pb_n    = (pend_up ? 21'(pend_sum) : -21'(pend_sum)) + 21'sd64;
    th_hi_n = pend_up ? lb_n - 21'sd8192 : 21'sd8192 - lb_n;
    th_lo_n = pend_up ? lb_n + 21'sd8192 : -21'sd8192 - lb_n;
  end
  clk_gate u_cg_pend (.clk(clk_fb), .en(hop || !rst_fb_n), .gclk(gclk_pend));
  always_ff @(posedge gclk_pend or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      lb_q    <= '0;
      pb_q    <= '0;
      th_hi_q <= '0;
      th_lo_q <= '0;
    end else begin
      lb_q    <= lb_n;
      pb_q    <= pb_n;
      th_hi_q <= th_hi_n;
      th_lo_q <= th_lo_n;
    end
  end

  // lane select: upd_q picks at the registers' inputs
  assign sum     = upd_q ? g_lane[1].sum     : g_lane[0].sum;
  assign c_d     = upd_q ? g_lane[1].c_d     : g_lane[0].c_d;
  assign hop_d   = upd_q ? g_lane[1].hop_d   : g_lane[0].hop_d;
  assign up_d    = upd_q ? g_lane[1].up_d    : g_lane[0].up_d;
  assign known_d = upd_q ? g_lane[1].known_d : g_lane[0].known_d;
  assign int_d   = upd_q ? g_lane[1].int_n   : g_lane[0].int_n;
  // each lane's hop, taken (gear_window moves its window's sum by -S up, +S down)
  assign hop_up_l = {g_lane[1].hop_up_r, g_lane[0].hop_up_r};
  assign hop_dn_l = {g_lane[1].hop_dn_r, g_lane[0].hop_dn_r};

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      int_q      <= 16'(INT_MAX >>> 1);   // mid: 16.0 units
      c          <= 6'd32;                // mid coarse code
      ki         <= 20'sd0;               // parked (seq's gear 3 at reset)
      kk_q       <= 20'sd0;
      centring   <= 1'b0;
      up_hit     <= 1'b0;                 // the table is empty
      dn_hit     <= 1'b0;
      up_ls      <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      dn_ls      <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      es_up      <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      es_dn      <= 17'(reg_defaults_pkg::HOP_STEP_RST);
      hop_step_q <= reg_defaults_pkg::HOP_STEP_RST;  // the design value of one coarse step
      hop        <= 1'b0;
      hop_known  <= 1'b0;
      hops       <= 8'd0;
      avg_q      <= {16'(INT_MAX >>> 1), {AVG_LOG2{1'b0}}};
      t_ptr      <= '0;
      pend_v     <= 1'b0;
      pend_pair  <= 6'd0;
      pend_up    <= 1'b0;
      pend_sum   <= 20'sd0;
      last_corr  <= 7'sd0;
      for (int i = 0; i < LEARN_PAIRS; i++) begin
        t_valid[i] <= 1'b0;
        t_pair[i]  <= 6'd0;
        t_corr[i]  <= 7'sd0;
      end
    end else if (load) begin
      int_q      <= load_int;
      avg_q      <= {load_int, {AVG_LOG2{1'b0}}};
      c          <= load_c;
      ki         <= ki_n;
      kk_q       <= kk_n;
      centring   <= cent_x;
      up_hit     <= 1'b0;                 // the table is emptied
      dn_hit     <= 1'b0;
      up_ls      <= {1'b0, cfg_hop_step};
      dn_ls      <= {1'b0, cfg_hop_step};
      es_up      <= {1'b0, cfg_hop_step};   // the table is emptied: HOP_STEP either way
      es_dn      <= {1'b0, cfg_hop_step};
      hop_step_q <= cfg_hop_step;
      hop        <= 1'b0;
      hop_known  <= 1'b0;
      t_ptr      <= '0;
      pend_v     <= 1'b0;
      last_corr  <= 7'sd0;
      for (int i = 0; i < LEARN_PAIRS; i++) t_valid[i] <= 1'b0;
    end else begin
      int_q      <= int_d;
      avg_q      <= (gear == 2'd2) ? avg_q + {{AVG_LOG2{1'b0}}, int_q} - {{AVG_LOG2{1'b0}}, avg_int}
                                   : {int_d, {AVG_LOG2{1'b0}}};
      ki         <= ki_n;
      kk_q       <= kk_n;
      centring   <= cent_x;
      // upd_q picks the lane at the registers' D inputs
      up_hit     <= do_learn ? lw_hit[2]  : (upd_q ? g_lane[1].up_hit_n : g_lane[0].up_hit_n);
      dn_hit     <= do_learn ? lw_hit[1]  : (upd_q ? g_lane[1].dn_hit_n : g_lane[0].dn_hit_n);
      up_ls      <= up_ls_x;
      dn_ls      <= dn_ls_x;
      es_up      <= cent_x ? {1'b0, hop_step_q} : up_ls_x;
      es_dn      <= cent_x ? {1'b0, hop_step_q} : dn_ls_x;
      c          <= (run && !shift && !ride_go) ? c_d : c;
      hop        <= run & !shift & !ride_go & hop_d;
      hop_known  <= run & !shift & !ride_go & hop_d & known_d;
      if (run && !shift && !ride_go && hop_d && hops != 8'hff)
        hops <= hops + 8'd1;
      if (run && !shift && !ride_go && hop_d) begin
        // a hop in tracking waits for its settling's end; any other hop drops it
        pend_v    <= (gear == 2'd2);
        pend_pair <= up_d ? c : c - 6'd1;
        pend_up   <= up_d;
        pend_sum  <= sum;
      end else if (do_learn) begin
        pend_v         <= 1'b0;
        t_valid[w_idx] <= 1'b1;
        t_pair[w_idx]  <= pend_pair;
        t_corr[w_idx]  <= c_new;
        last_corr      <= c_new;
        if (!w_hit) t_ptr <= (t_ptr == PW'(LEARN_PAIRS - 1)) ? '0 : t_ptr + 1'b1;
      end
    end
  end

endmodule
