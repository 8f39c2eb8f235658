// gear_window: watches the decisions and the integrator in windows of 2^cfg_win_log2
// edges while gear 0 or 1 runs, so that seq shifts gear only once the decisions
// alternate (a short longest run, about half UP) and the integrator carries the
// window's mean across the shift. A coarse hop inside a window moves the samples
// before it into the new code's frame, so the mean is taken in one code.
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
  input  logic signed [19:0] hop_shift,       // loop_filter: this edge's hop moves the integrator by this (0: none)
  input  logic [2:0]  cfg_win_log2,           // window length, log2 cycles (1..LOG2_MAX)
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

  logic [7:0]           run_d;   // run including this decision, saturating
  logic [7:0]           max_d;   // longest run including this decision
  logic signed [SW-1:0] sum_d;   // sum including this edge's sample
  logic signed [DW-1:0] dsh_d;   // dsh including this edge's hop
  logic signed [SW-1:0] mean_d;  // the window's mean in the last code, before the clip
  logic [LOG2_MAX:0]    ups_d;   // UP count including this edge
  logic [LOG2_MAX:0]    w;       // window length, cycles
  logic                 last_edge;
  logic [LOG2_MAX+1:0]  two_ups; // 2 ups
  logic [LOG2_MAX+1:0]  dev;     // |2 ups - W|

  always_comb begin
    w         = (LOG2_MAX + 1)'(1) << cfg_win_log2;
    run_d     = (wrun != 8'd0 && upd_q == wlast) ? ((wrun == 8'hff) ? wrun : wrun + 8'd1) : 8'd1;
    max_d     = (run_d > wmax) ? run_d : wmax;
    // this edge's sample is the integrator before this edge's hop: in the frame of dsh
    sum_d     = wsum + $signed({{(SW-16){1'b0}}, int_q}) - SW'(dsh);
    dsh_d     = dsh + DW'(hop_shift);
    mean_d    = (sum_d >>> cfg_win_log2) + SW'(dsh_d);
    ups_d     = wups + {{LOG2_MAX{1'b0}}, upd_q};
    last_edge = (wcnt + 1'b1 == w);
    two_ups   = {ups_d, 1'b0};
    dev       = (two_ups >= {1'b0, w}) ? (two_ups - {1'b0, w}) : ({1'b0, w} - two_ups);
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
      win_mean <= 16'd0;
    end else if (!active || clear) begin
      wcnt     <= '0;
      wsum     <= '0;
      dsh      <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
    end else begin
      wrun  <= run_d;
      wlast <= upd_q;
      if (last_edge) begin
        win_done <= 1'b1;
        win_mean <= (mean_d < 0) ? 16'd0 : ((mean_d > MEAN_MAX) ? 16'(MEAN_MAX) : 16'(mean_d));
        win_alt  <= (max_d <= cfg_shift_run) && (dev <= ({1'b0, w} >> 1));
        wcnt     <= '0;
        wsum     <= '0;
        dsh      <= '0;
        wups     <= '0;
        wmax     <= 8'd0;
      end else begin
        win_done <= 1'b0;
        wcnt     <= wcnt + 1'b1;
        wsum     <= sum_d;
        dsh      <= dsh_d;
        wups     <= ups_d;
        wmax     <= max_d;
      end
    end
  end

endmodule
