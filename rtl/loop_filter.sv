// loop_filter: proportional-integral filter of the detector's decision UPD in three
// gears, with a coarse hop when the integrator leaves the fine range. Each edge moves
// the integrator by the gear's KI, up for UPD = 1 (DCO slow), and gear 0 adds a digital
// proportional KP0 through dsm, both shifted down by seq's level; a hop moves C by one
// and the integrator back by the pair's step, learned in tracking (LEARN_PAIRS kept).
// A gear step loads the window's mean, and the edge into a ride tracking's mean.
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
  input  logic [1:0]         level,         // gear 0's level: gains KP0 >> level, KI0 >> level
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
  input  logic [7:0]         load_corr_dn,  // preloaded step of (load_c - 1, load_c): bit 7 valid, 6:0 corr
  input  logic [7:0]         load_corr_up,  // preloaded step of (load_c, load_c + 1): bit 7 valid, 6:0 corr
  input  logic [15:0]        cfg_hop_step,  // design value of the coarse step, fine units x 2^FRAC_BITS
  input  logic [5:0]         cfg_kp0,       // gear 0 digital proportional, whole fine units
  input  logic [15:0]        cfg_ki0,       // gear 0 integral step, fine units x 2^FRAC_BITS
  input  logic [15:0]        cfg_ki1,       // gear 1 integral step
  input  logic [15:0]        cfg_ki2,       // gear 2 integral step
  output logic [5:0]         c,             // coarse code to the DCO, 0..63
  output logic [15:0]        int_q,         // integrator, fine units x 2^FRAC_BITS
  output logic [15:0]        int_d,         // integrator's next value (to dsm, same edge)
  output logic signed [7:0]  prop_d,        // digital proportional term of this edge (to dsm)
  output logic signed [19:0] hop_shift,     // this edge's hop: -S up, +S down, else 0 (gear_window)
  output logic               hop,           // one-cycle pulse: the coarse code hopped this edge
  output logic               hop_known,     // with hop: its step came from the learned table
  output logic [7:0]         hops           // hops counted since reset, saturating
);

  localparam logic signed [19:0] INT_MAX = 20'(FINE_UNITS * (1 << FRAC_BITS));  // 32.0 units

  localparam int PW = $clog2(LEARN_PAIRS);
  localparam int AVG_LOG2 = 7;  // tracking's mean integrator: first order over 2^7 cycles (model/loop.py AVG_LOG2)
  localparam logic signed [19:0] LEARN_MARGIN = 20'sd2048;  // 2 units: a learning hop's landing inside the range (model/loop.py)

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
  logic               ld_dn, ld_up;  // a load brings the measured step of the pair below / above load_c
  assign ld_dn = load_corr_dn[7] && (load_c != 6'd0);
  assign ld_up = load_corr_up[7] && (load_c != 6'd63);

  logic               centring;          // gear 0 of the acquisition: centring hops (HOP_STEP for a pair not in the table)
  logic               up_hit, dn_hit;    // the pairs above and below C are in the table
  assign centring = (gear == 2'd0) && !settle;
  logic signed [6:0]  up_corr, dn_corr;
  logic signed [19:0] step_up, step_dn;  // S of the pair above / below C
  logic               known_d;           // this edge's hop uses a learned step
  logic signed [19:0] s_meas;            // learned step: where the settling put the integrator
  logic signed [20:0] c_diff;            // S - HOP_STEP + half an LSB of corr
  logic signed [13:0] c_raw;             // (S - HOP_STEP) / 2^7, rounded
  logic signed [6:0]  c_new;             // clipped to 7 bits
  logic               w_hit;             // the pending pair is in the table
  logic [PW-1:0]      w_idx;             // entry to write at learn
  logic               do_learn;          // learn this edge

  logic signed [19:0] ki;        // integral step of the gear in force
  logic signed [19:0] sum;       // integrator plus step, before the overflow check
  logic signed [19:0] next;      // integrator after a hop and the clamp
  logic [15:0]        next_lo;   // next, in the integrator's width (0..32.0 after the clamp)
  logic [5:0]         c_d;       // coarse code after a hop
  logic               hop_d;     // a hop happens this edge
  logic               up_d;      // the hop (if any) goes up
  logic               run;       // gear 0..2: the loop filter runs
  logic signed [19:0] hi;        // upper hop threshold, 2^-FRAC_BITS units
  logic signed [19:0] lo;        // lower hop threshold

  // first table entry holding a pair (lowest index first: the same entry is read and written)
  always_comb begin
    up_hit = 1'b0; up_corr = last_corr;   // a pair not in the table: the last correction learned
    dn_hit = 1'b0; dn_corr = last_corr;
    w_hit  = 1'b0; w_idx   = t_ptr;
    for (int i = LEARN_PAIRS - 1; i >= 0; i--) begin
      if (t_valid[i] && t_pair[i] == c)          begin up_hit = 1'b1; up_corr = t_corr[i]; end
      if (t_valid[i] && t_pair[i] == c - 6'd1)   begin dn_hit = 1'b1; dn_corr = t_corr[i]; end
      if (t_valid[i] && t_pair[i] == pend_pair)  begin w_hit  = 1'b1; w_idx   = PW'(i); end
    end
    // gear 0's centring hops: a pair in the table by its measured step, any other by HOP_STEP
    // alone (the last correction made relocks hop more: docs/notes/loop-learn-before-lock.md)
    step_up = $signed({4'd0, hop_step_q}) + ((centring && !up_hit) ? 20'sd0 : (20'(up_corr) <<< 7));
    step_dn = $signed({4'd0, hop_step_q}) + ((centring && !dn_hit) ? 20'sd0 : (20'(dn_corr) <<< 7));
    if (step_up < 0) step_up = 20'sd0;
    if (step_dn < 0) step_dn = 20'sd0;
    // the learned step at the settling's end
    s_meas = pend_up ? (pend_sum - $signed({4'd0, win_mean})) : ($signed({4'd0, win_mean}) - pend_sum);
    c_diff = 21'(s_meas) - $signed({5'd0, hop_step_q}) + 21'sd64;
    c_raw  = 14'(c_diff >>> 7);
    if (c_raw > 14'sd63)       c_new = 7'sd63;
    else if (c_raw < -14'sd64) c_new = -7'sd64;
    else                       c_new = 7'(c_raw);
    do_learn = shift && learn && pend_v;
    // learning hops before the lock (seq): the pair not learned yet, the landing inside
    can_up = (c != 6'd63) && !up_hit && ($signed({4'd0, int_q}) - step_up >= LEARN_MARGIN);
    can_dn = (c != 6'd0)  && !dn_hit && ($signed({4'd0, int_q}) + step_dn <= INT_MAX - LEARN_MARGIN);
  end

  always_comb begin
    run = (gear != 2'd3);
    if (ride) ki = 20'sd0;
    else case (gear)
      2'd0:    ki = $signed({4'd0, cfg_ki0 >> level});
      2'd1:    ki = $signed({4'd0, cfg_ki1});
      2'd2:    ki = $signed({4'd0, cfg_ki2});
      default: ki = 20'sd0;
    endcase
    sum   = $signed({4'd0, int_q}) + (upd_q ? ki : -ki);
    next  = sum;
    c_d   = c;
    hop_d = 1'b0;
    known_d = 1'b0;
    lo    = (gear == 2'd0 && !settle) ? $signed({6'd0, cfg_centre_margin, 10'd0}) : 20'sd0;
    hi    = INT_MAX - lo;
    up_d  = (sum > hi) || (force_up && gear == 2'd2);
    if (up_d) begin                    // fine range exhausted upwards (or a learning hop): next coarse code up
      if (c != 6'd63) begin
        c_d   = c + 6'd1;
        next  = sum - step_up;
        hop_d = 1'b1;
        known_d = up_hit;
      end
    end else if ((sum < lo) || (force_dn && gear == 2'd2)) begin   // downwards: next coarse code down
      if (c != 6'd0) begin
        c_d   = c - 6'd1;
        next  = sum + step_dn;
        hop_d = 1'b1;
        known_d = dn_hit;
      end
    end
    if (next > INT_MAX) next = INT_MAX;  // coarse code saturated (or step too small): hold at the end
    if (next < 0)       next = 20'sd0;
  end

  assign next_lo = next[15:0];

  // the step this edge's hop takes (before the clamp), for gear_window; only when taken
  assign hop_shift = (!load && run && !shift && !ride_go && hop_d) ? (up_d ? -step_up : step_dn) : 20'sd0;

  always_comb begin
    if (load) begin
      int_d  = load_int;
      prop_d = 8'sd0;
    end else if (ride_go) begin
      int_d  = ride_keep ? int_q : avg_int;
      prop_d = 8'sd0;
    end else if (shift) begin
      int_d  = win_mean;
      prop_d = 8'sd0;
    end else if (run) begin
      int_d  = next_lo;
      prop_d = (gear == 2'd0) ? (upd_q ? $signed({2'b00, cfg_kp0 >> level}) : -$signed({2'b00, cfg_kp0 >> level})) : 8'sd0;
    end else begin
      int_d  = int_q;
      prop_d = 8'sd0;
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      int_q      <= 16'(INT_MAX >>> 1);   // mid: 16.0 units
      c          <= 6'd32;                // mid coarse code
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
      hop_step_q <= cfg_hop_step;
      hop        <= 1'b0;
      hop_known  <= 1'b0;
      pend_v     <= 1'b0;
      // the table empties, but for a preload's measured steps of the code's two pairs:
      // entry 0 the pair below, entry 1 the pair above; the last correction the upper's
      for (int i = 0; i < LEARN_PAIRS; i++) t_valid[i] <= 1'b0;
      t_valid[0] <= ld_dn;
      t_pair[0]  <= load_c - 6'd1;
      t_corr[0]  <= load_corr_dn[6:0];
      t_valid[1] <= ld_up;
      t_pair[1]  <= load_c;
      t_corr[1]  <= load_corr_up[6:0];
      t_ptr      <= (ld_dn || ld_up) ? PW'(2) : '0;
      last_corr  <= ld_up ? load_corr_up[6:0] : (ld_dn ? load_corr_dn[6:0] : 7'sd0);
    end else begin
      int_q      <= int_d;
      avg_q      <= (gear == 2'd2) ? avg_q + {{AVG_LOG2{1'b0}}, int_q} - {{AVG_LOG2{1'b0}}, avg_int}
                                   : {int_d, {AVG_LOG2{1'b0}}};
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
