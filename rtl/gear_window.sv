// gear_window: watches the decisions and the integrator in windows of
// 2^SHIFT_WIN_LOG2 cycles while gear 0 or 1 runs, so that seq shifts gear only
// once the decisions alternate, and the integrator carries its recent mean
// across the shift (design review L3; architecture, loop_filter).
//
//   over one window of W = 2^cfg_win_log2 edges:
//     sum      = sum of int_q                    (the integrator before each edge)
//     ups      = UP decisions in the window
//     maxrun   = longest run of equal decisions  (a run may start in the window before)
//   at the window's last edge (registered, valid for one cycle as win_done):
//     win_mean = clip(sum >> cfg_win_log2, 0, 32.0 units)
//     win_alt  = maxrun <= cfg_shift_run and |2 ups - W| <= W/2
// A coarse hop on an edge of the window (loop_filter's hop_shift: the integrator
// moved by -S up, +S down) also moves the samples summed so far, this edge's
// included, into the new code's frame (design review R3): in effect
//     sum     += hop_shift x (samples so far)
// so a window that spans a hop averages the integrator in one code; without it
// the mean handed to the next gear was off by up to a coarse step. Built without
// the multiplier (a 20 x 6 bit one cost ~660 cells): the sum is kept in the
// window's first code, each sample less dsh (the shifts of the hops before it in
// the window), and the mean moved by the window's whole shift at its end:
//     win_mean = clip((sum of (int_q - dsh)) >> cfg_win_log2 + dsh_end, 0, 32.0)
// which is the same number (a whole dsh_end x W comes out of the floor exactly).
// clear restarts the window (a shift, a change of state, gear 2 or park).
// Timing: what the decision changes (runs, UP count, the hop's shift, the mean and
// the verdict) is computed for both decisions (g_lane[u]: UPD = u, with
// loop_filter's hop_up_l[u], hop_dn_l[u]) from rising-edge state; upd_q picks the
// lane at the registers (R9). The hop's three outcomes (none, -step_up, +step_dn)
// are summed into dsh and the mean before the decision, which only selects one.
// The mean is one sum, shifted once: a whole dsh_end x W comes out of the floor
// exactly, so
//     win_mean = clip((sum of (int_q - dsh) + dsh_end x W) >> cfg_win_log2, 0, 32.0)
// with dsh_end = dsh + this edge's hop, each addend shifted by cfg_win_log2.
// The window's last edge registers that sum (its bits 19:0, all the shift reads)
// with its window length and the clip's verdicts; win_mean is their shift and
// clip, a function of registers that change only there (as the register it was).
// Clock: clk_fb. Reset: rst_fb_n (empty window).

module gear_window #(
  parameter int LOG2_MAX = 4                  // largest window: 2^LOG2_MAX cycles
) (
  input  logic        clk_fb,                 // loop clock
  input  logic        rst_fb_n,               // synchronised reset, active low
  input  logic        active,                 // gear 0 or 1 runs this edge
  input  logic        clear,                  // restart the window this edge
  input  logic        upd_q,                  // decision captured on clk_fb's falling edge
  input  logic [15:0] int_q,                  // integrator before this edge, 2^-10 fine units
  input  logic [19:0] step_up,                // loop_filter: S of the pair above C (a hop up moves the integrator by -S)
  input  logic [19:0] step_dn,                // loop_filter: S of the pair below C (a hop down: +S)
  input  logic [1:0]  hop_up_l,               // loop_filter: this edge hops up, if UPD = 0 / 1
  input  logic [1:0]  hop_dn_l,               // loop_filter: this edge hops down, if UPD = 0 / 1
  input  logic        gear0_n,                // seq: gear 0 after this edge (the window length's select)
  input  logic [2:0]  cfg_win0_log2_n,        // window length in gear 0 after this edge, log2 cycles (1..LOG2_MAX; regs)
  input  logic [2:0]  cfg_win1_log2_n,        // window length in gear 1 after this edge
  input  logic [7:0]  cfg_shift_run,          // longest run a window may hold and still alternate
  output logic        win_done,               // a window closed on the last edge
  output logic        win_alt,                // that window's decisions alternate
  output logic [15:0] win_mean                // that window's mean integrator
);

  logic [LOG2_MAX:0]    wcnt;    // edges done in this window
  // shifts: a hop moves the integrator by |S| < 2^17; dsh holds a few hops' worth.
  // sum: up to 2^LOG2_MAX samples of 0..2^15 less dsh: signed
  localparam int DW = 20;
  localparam int SW = LOG2_MAX + DW;
  localparam logic signed [SW-1:0] MEAN_MAX = SW'(32 << 10);   // 32.0 units

  logic signed [SW-1:0] wsum;    // sum so far of int_q - dsh (the window's first code)
  logic signed [DW-1:0] dsh;     // the shifts of this window's hops on the edges before
  logic [LOG2_MAX:0]    wups;    // UP decisions so far
  logic [7:0]           wrun;    // current run of equal decisions (0: none yet)
  logic                 wlast;   // the previous decision
  logic [7:0]           wmax;    // longest run so far in this window

  logic [2:0]           cfg_win_log2; // the window length in force, log2 cycles (register, kept
                                 // in step with seq's gear and regs' copy: taken from their values after the edge)
  logic signed [SW-1:0] sum_d;   // sum including this edge's sample
  logic [LOG2_MAX:0]    w;       // window length, cycles
  logic                 last_edge;
  logic signed [DW-1:0] dsh_h [3]; // dsh including this edge's hop: none, up, down
  logic [2:0]           mean_lo;   // each candidate's mean < 0
  logic [2:0]           mean_hi;   // each candidate's mean > 32.0 units
  logic [19:0]          win_v;     // the last window's sum (bits 19:0), before the shift
  logic [2:0]           win_k;     // its window length, log2 cycles
  logic                 win_lo;    // its mean clipped to 0
  logic                 win_hi;    // its mean clipped to 32.0 units
  localparam int VW = SW + LOG2_MAX + 2;
  logic signed [VW-1:0] mean_v [3]; // the window's sum in the last code, before the shift

  // x x 2^k and x / 2^k (floor) for the window's length, as constant shifts: no
  // shifter for synthesis to share between the hop's candidates (which would put
  // the decision before it)
  function automatic logic signed [VW-1:0] shl_win(input logic signed [VW-1:0] x, input logic [2:0] k);
    case (k)
      3'd0:    return x;
      3'd1:    return x <<< 1;
      3'd2:    return x <<< 2;
      3'd3:    return x <<< 3;
      default: return x <<< 4;
    endcase
  endfunction
  function automatic logic signed [VW-1:0] shr_win(input logic signed [VW-1:0] x, input logic [2:0] k);
    case (k)
      3'd0:    return x;
      3'd1:    return x >>> 1;
      3'd2:    return x >>> 2;
      3'd3:    return x >>> 3;
      default: return x >>> 4;
    endcase
  endfunction

  // The window length in force. Its reset value is the default's: after a reset of
  // the loop core alone (the watchdog) it may differ from the copy's for the first
  // cycle, while seq parks (gear 3) and the window is held empty, so no window uses it.
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) cfg_win_log2 <= 3'(reg_defaults_pkg::SHIFT_WIN1_LOG2_RST);
    else           cfg_win_log2 <= gear0_n ? cfg_win0_log2_n : cfg_win1_log2_n;
  end

  always_comb begin
    w         = (LOG2_MAX + 1)'(1) << cfg_win_log2;
    // this edge's sample is the integrator before this edge's hop: in the frame of dsh
    sum_d     = wsum + $signed({{(SW-16){1'b0}}, int_q}) - SW'(dsh);
    last_edge = (wcnt + 1'b1 == w);
    dsh_h[0]  = dsh;
    dsh_h[1]  = dsh - $signed(step_up);
    dsh_h[2]  = dsh + $signed(step_dn);
    // one sum each (the hop's addend first, so that no partial sum is shared)
    mean_v[0] = shl_win(VW'(dsh), cfg_win_log2) + VW'(wsum) + $signed({{(VW-16){1'b0}}, int_q}) - VW'(dsh);
    mean_v[1] = -shl_win(VW'($signed(step_up)), cfg_win_log2) + VW'(wsum) + $signed({{(VW-16){1'b0}}, int_q})
                - VW'(dsh) + shl_win(VW'(dsh), cfg_win_log2);
    mean_v[2] = shl_win(VW'($signed(step_dn)), cfg_win_log2) + VW'(wsum) + $signed({{(VW-16){1'b0}}, int_q})
                - VW'(dsh) + shl_win(VW'(dsh), cfg_win_log2);
    // the clip judged on the sum before its shift, beside it:
    //   mean < 0 <=> sum < 0,  mean > MEAN_MAX <=> sum >= (MEAN_MAX + 1) x 2^k
    for (int h = 0; h < 3; h++) begin
      mean_lo[h] = (mean_v[h] < 0);
      mean_hi[h] = (mean_v[h] >= shl_win(VW'(MEAN_MAX) + VW'(1), cfg_win_log2));
    end
  end

  // The two lanes: what this edge's decision u changes.
  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic [7:0]           run_d;   // run including this decision, saturating
    logic [7:0]           max_d;   // longest run including this decision
    logic signed [DW-1:0] dsh_d;   // dsh including this edge's hop
    logic [19:0]          v_c;     // the window's sum in the last code, before the shift
    logic                 lo_c;    // its mean < 0
    logic                 hi_c;    // its mean > 32.0 units
    logic [LOG2_MAX:0]    ups_d;   // UP count including this edge
    logic [LOG2_MAX+1:0]  two_ups; // 2 ups
    logic [LOG2_MAX+1:0]  dev;     // |2 ups - W|
    logic                 alt;     // the window alternates
    always_comb begin
      run_d   = (wrun != 8'd0 && 1'(u) == wlast) ? ((wrun == 8'hff) ? wrun : wrun + 8'd1) : 8'd1;
      max_d   = (run_d > wmax) ? run_d : wmax;
      dsh_d   = hop_up_l[u] ? dsh_h[1] : (hop_dn_l[u] ? dsh_h[2] : dsh_h[0]);
      v_c     = hop_up_l[u] ? mean_v[1][19:0] : (hop_dn_l[u] ? mean_v[2][19:0] : mean_v[0][19:0]);
      lo_c    = hop_up_l[u] ? mean_lo[1] : (hop_dn_l[u] ? mean_lo[2] : mean_lo[0]);
      hi_c    = hop_up_l[u] ? mean_hi[1] : (hop_dn_l[u] ? mean_hi[2] : mean_hi[0]);
      ups_d   = wups + (LOG2_MAX + 1)'(u);
      two_ups = {ups_d, 1'b0};
      dev     = (two_ups >= {1'b0, w}) ? (two_ups - {1'b0, w}) : ({1'b0, w} - two_ups);
      alt     = (max_d <= cfg_shift_run) && (dev <= ({1'b0, w} >> 1));
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      wcnt     <= '0;
      wsum     <= '0;
      dsh      <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wlast    <= 1'b0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
      win_alt  <= 1'b0;
      win_v    <= 20'd0;                 // win_mean 0
      win_k    <= 3'd0;
      win_lo   <= 1'b0;
      win_hi   <= 1'b0;
    end else if (!active || clear) begin
      wcnt     <= '0;
      wsum     <= '0;
      dsh      <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
    end else begin
      // upd_q picks the lane at each register's D input
      wrun  <= upd_q ? g_lane[1].run_d : g_lane[0].run_d;
      wlast <= upd_q;
      if (last_edge) begin
        win_done <= 1'b1;
        win_v    <= upd_q ? g_lane[1].v_c  : g_lane[0].v_c;
        win_lo   <= upd_q ? g_lane[1].lo_c : g_lane[0].lo_c;
        win_hi   <= upd_q ? g_lane[1].hi_c : g_lane[0].hi_c;
        win_k    <= cfg_win_log2;
        win_alt  <= upd_q ? g_lane[1].alt    : g_lane[0].alt;
        wcnt     <= '0;
        wsum     <= '0;
        dsh      <= '0;
        wups     <= '0;
        wmax     <= 8'd0;
      end else begin
        win_done <= 1'b0;
        wcnt     <= wcnt + 1'b1;
        wsum     <= sum_d;
        dsh      <= upd_q ? g_lane[1].dsh_d : g_lane[0].dsh_d;
        wups     <= upd_q ? g_lane[1].ups_d : g_lane[0].ups_d;
        wmax     <= upd_q ? g_lane[1].max_d : g_lane[0].max_d;
      end
    end
  end

  // the last window's mean: its sum shifted by its window length, and clipped
  always_comb begin
    if (win_lo)      win_mean = 16'd0;
    else if (win_hi) win_mean = 16'(MEAN_MAX);
    else             win_mean = 16'(shr_win(VW'($signed({1'b0, win_v})), win_k));
  end

endmodule
