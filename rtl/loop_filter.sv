// loop_filter: proportional-integral filter of the detector's decision UPD,
// with three gears, and the coarse hop on fine overflow.
//
// UPD = 1: the reference edge came first (the DCO is slow); it raises the code.
//   s[n]       = +1 if upd_q else -1
//   int[n+1]   = int[n] + s[n] * KI(gear)           fine units x 2^FRAC_BITS
//   prop[n]    = s[n] * KP0 in gear 0, else 0       whole fine units, added to F by dsm
//   in gear 0 both gains are shifted down by seq's level: KP0 >> level, KI0 >> level
//   at a gear step (shift): int[n+1] = win_mean     the window's mean carried across (L3)
//   fine overflow (int[n+1] above FINE_UNITS - M or below M, M = CENTRE_MARGIN
//   in gear 0 (fine centring before tracking), 0 in the other gears):
//     C[n+1]   = C[n] +- 1 (saturating 0..63)       C + 1 raises the DCO frequency
//     int[n+1] = int[n+1] -+ hop_step               keeps the frequency across the hop
// gear: 0 pull-in (KI0, digital KP0), 1 acquisition (KI1), 2 tracking (KI2),
// 3 park (integrator and coarse code frozen). The analog proportional cell
// (ACQ, TRK) is set by seq from the same gear. model/loop.py (Logic.edge) is
// the same filter in Python.
// upd_q is the ONE flop that captured UPD on clk_fb's falling edge (clkgen);
// the integrator moves on the next rising edge: latency exactly one cycle (R9).
// Clock: clk_fb. Reset: rst_fb_n (C = 32, integrator 16.0 units).

module loop_filter #(
  parameter int FRAC_BITS  = 10,  // fraction bits of the integrator
  parameter int FINE_UNITS = 32   // fine bank range, units
) (
  input  logic               clk_fb,        // loop clock
  input  logic               rst_fb_n,      // synchronised reset, active low
  input  logic               upd_q,         // decision, captured on clk_fb's falling edge
  input  logic [1:0]         gear,          // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  input  logic [1:0]         level,         // gear 0's level: gains KP0 >> level, KI0 >> level
  input  logic               shift,         // a gear step this edge: take the window's mean
  input  logic [15:0]        win_mean,      // the window's mean integrator (gear_window)
  input  logic [3:0]         cfg_centre_margin, // gear 0 hops when the integrator leaves M..32-M units
  input  logic               load,          // preload coarse code, integrator and hop step this edge
  input  logic [5:0]         load_c,        // preload coarse code
  input  logic [15:0]        load_int,      // preload integrator, fine units x 2^FRAC_BITS (0..32.0)
  input  logic [15:0]        cfg_hop_step,  // design value of the coarse step, fine units x 2^FRAC_BITS
  input  logic [5:0]         cfg_kp0,       // gear 0 digital proportional, whole fine units
  input  logic [15:0]        cfg_ki0,       // gear 0 integral step, fine units x 2^FRAC_BITS
  input  logic [15:0]        cfg_ki1,       // gear 1 integral step
  input  logic [15:0]        cfg_ki2,       // gear 2 integral step
  output logic [5:0]         c,             // coarse code to the DCO, 0..63
  output logic [15:0]        int_q,         // integrator, fine units x 2^FRAC_BITS
  output logic [15:0]        int_d,         // integrator's next value (to dsm, same edge)
  output logic signed [7:0]  prop_d,        // digital proportional term of this edge (to dsm)
  output logic               hop,           // one-cycle pulse: the coarse code hopped this edge
  output logic [7:0]         hops           // hops counted since reset, saturating
);

  localparam logic signed [19:0] INT_MAX = 20'(FINE_UNITS * (1 << FRAC_BITS));  // 32.0 units

  // Learned coarse step: loaded with the design value; the next issue updates
  // it from the integrator's move at earlier hops (R3). Kept as a register now.
  logic [15:0]        hop_step_q;

  logic signed [19:0] ki;        // integral step of the gear in force
  logic signed [19:0] sum;       // integrator plus step, before the overflow check
  logic signed [19:0] next;      // integrator after a hop and the clamp
  logic [15:0]        next_lo;   // next, in the integrator's width (0..32.0 after the clamp)
  logic [5:0]         c_d;       // coarse code after a hop
  logic               hop_d;     // a hop happens this edge
  logic               run;       // gear 0..2: the loop filter runs
  logic signed [19:0] hi;        // upper hop threshold, 2^-FRAC_BITS units
  logic signed [19:0] lo;        // lower hop threshold

  always_comb begin
    run = (gear != 2'd3);
    case (gear)
      2'd0:    ki = $signed({4'd0, cfg_ki0 >> level});
      2'd1:    ki = $signed({4'd0, cfg_ki1});
      2'd2:    ki = $signed({4'd0, cfg_ki2});
      default: ki = 20'sd0;
    endcase
    sum   = $signed({4'd0, int_q}) + (upd_q ? ki : -ki);
    next  = sum;
    c_d   = c;
    hop_d = 1'b0;
    lo    = (gear == 2'd0) ? $signed({6'd0, cfg_centre_margin, 10'd0}) : 20'sd0;
    hi    = INT_MAX - lo;
    if (sum > hi) begin                // fine range exhausted upwards: next coarse code up
      if (c != 6'd63) begin
        c_d   = c + 6'd1;
        next  = sum - $signed({4'd0, hop_step_q});
        hop_d = 1'b1;
      end
    end else if (sum < lo) begin       // fine range exhausted downwards: next coarse code down
      if (c != 6'd0) begin
        c_d   = c - 6'd1;
        next  = sum + $signed({4'd0, hop_step_q});
        hop_d = 1'b1;
      end
    end
    if (next > INT_MAX) next = INT_MAX;  // coarse code saturated (or step too small): hold at the end
    if (next < 0)       next = 20'sd0;
  end

  assign next_lo = next[15:0];

  always_comb begin
    if (load) begin
      int_d  = load_int;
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
      hops       <= 8'd0;
    end else if (load) begin
      int_q      <= load_int;
      c          <= load_c;
      hop_step_q <= cfg_hop_step;
      hop        <= 1'b0;
    end else begin
      int_q      <= int_d;
      c          <= (run && !shift) ? c_d : c;
      hop        <= run & !shift & hop_d;
      if (run && !shift && hop_d && hops != 8'hff)
        hops <= hops + 8'd1;
    end
  end

endmodule
