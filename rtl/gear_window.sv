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
//     win_mean = sum >> cfg_win_log2
//     win_alt  = maxrun <= cfg_shift_run and |2 ups - W| <= W/2
// clear restarts the window (a shift, a change of state, gear 2 or park).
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
  input  logic [2:0]  cfg_win_log2,           // window length, log2 cycles (1..LOG2_MAX)
  input  logic [7:0]  cfg_shift_run,          // longest run a window may hold and still alternate
  output logic        win_done,               // a window closed on the last edge
  output logic        win_alt,                // that window's decisions alternate
  output logic [15:0] win_mean                // that window's mean integrator
);

  logic [LOG2_MAX:0]    wcnt;    // edges done in this window
  logic [LOG2_MAX+15:0] wsum;    // integrator sum so far
  logic [LOG2_MAX:0]    wups;    // UP decisions so far
  logic [7:0]           wrun;    // current run of equal decisions (0: none yet)
  logic                 wlast;   // the previous decision
  logic [7:0]           wmax;    // longest run so far in this window

  logic [7:0]           run_d;   // run including this decision, saturating
  logic [7:0]           max_d;   // longest run including this decision
  logic [LOG2_MAX+15:0] sum_d;   // sum including this edge
  logic [LOG2_MAX:0]    ups_d;   // UP count including this edge
  logic [LOG2_MAX:0]    w;       // window length, cycles
  logic                 last_edge;
  logic [LOG2_MAX+1:0]  two_ups; // 2 ups
  logic [LOG2_MAX+1:0]  dev;     // |2 ups - W|

  always_comb begin
    w         = (LOG2_MAX + 1)'(1) << cfg_win_log2;
    run_d     = (wrun != 8'd0 && upd_q == wlast) ? ((wrun == 8'hff) ? wrun : wrun + 8'd1) : 8'd1;
    max_d     = (run_d > wmax) ? run_d : wmax;
    sum_d     = wsum + {{LOG2_MAX{1'b0}}, int_q};
    ups_d     = wups + {{LOG2_MAX{1'b0}}, upd_q};
    last_edge = (wcnt + 1'b1 == w);
    two_ups   = {ups_d, 1'b0};
    dev       = (two_ups >= {1'b0, w}) ? (two_ups - {1'b0, w}) : ({1'b0, w} - two_ups);
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      wcnt     <= '0;
      wsum     <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wlast    <= 1'b0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
      win_alt  <= 1'b0;
      win_mean <= 16'd0;
    end else if (!active || clear) begin
      wcnt     <= '0;
      wsum     <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
    end else begin
      wrun  <= run_d;
      wlast <= upd_q;
      if (last_edge) begin
        win_done <= 1'b1;
        win_mean <= 16'(sum_d >> cfg_win_log2);
        win_alt  <= (max_d <= cfg_shift_run) && (dev <= ({1'b0, w} >> 1));
        wcnt     <= '0;
        wsum     <= '0;
        wups     <= '0;
        wmax     <= 8'd0;
      end else begin
        win_done <= 1'b0;
        wcnt     <= wcnt + 1'b1;
        wsum     <= sum_d;
        wups     <= ups_d;
        wmax     <= max_d;
      end
    end
  end

endmodule
