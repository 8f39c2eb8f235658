// gear_window: windows of 2^SHIFT_WIN_LOG2 cycles in gears 0 and 1 that tell seq when
// the decisions alternate, and the integrator's mean over each window, which the
// next gear starts from (L3); a hop inside a window moves the samples so far into the
// new code's frame (R3). Both decisions and the hop's three outcomes are summed from
// registers, and upd_q and the hop only select (review U3).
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
  input  logic [1:0]  hop_up_l,               // loop_filter, per lane (bit u: UPD = u): a hop up this edge
  input  logic [1:0]  hop_dn_l,               // per lane: a hop down this edge
  input  logic signed [19:0] step_up,         // a hop up moves the integrator by -step_up
  input  logic signed [19:0] step_dn,         // a hop down by +step_dn
  input  logic [2:0]  cfg_win_log2_n,         // window length after this edge, log2 cycles (1..LOG2_MAX)
  input  logic [7:0]  cfg_shift_run,          // longest run a window may hold and still alternate
  output logic        win_done,               // a window closed on the last edge
  output logic        win_alt,                // that window's decisions alternate
  output logic [15:0] win_mean                // that window's mean integrator
);

  logic [LOG2_MAX:0]    wcnt;    // edges done in this window
  logic [2:0]           cfg_win_log2;  // window length in force (a register: the shifts start at it)
  logic [LOG2_MAX:0]    k_oh;          // the same, one-hot (bit LOG2_MAX for LOG2_MAX and above)
  // shifts: a hop moves the integrator by |S| < 2^17; dsh holds a few hops' worth.
  // sum: up to 2^LOG2_MAX samples of 0..2^15 less dsh: signed
  localparam int DW = 20;
  localparam int SW = LOG2_MAX + DW;
  localparam logic signed [SW-1:0] MEAN_MAX = SW'(32 << 10);   // 32.0 units

  logic signed [SW+3:0] wacc;    // sum so far of int_q - dsh (the window's first code), plus dsh 2^k
  logic signed [DW-1:0] dsh;     // the shifts of this window's hops on the edges before
  logic [LOG2_MAX:0]    wups;    // UP decisions so far
  logic [7:0]           wrun;    // current run of equal decisions (0: none yet)
  logic                 wlast;   // the previous decision
  logic [7:0]           wmax;    // longest run so far in this window

  logic [LOG2_MAX:0]    w;       // window length, cycles
  logic                 last_edge;
  logic signed [SW+3:0] wacc_n;  // wacc after this edge's sample and hop
  logic                 h_up, h_dn;  // UPD's lane: this edge's hop
  logic signed [DW-1:0] dsh_n;   // dsh after this edge's hop (up and down never both)
  logic [15:0]          mean_n;  // the window's mean after this edge's hop

  always_comb begin
    w         = (LOG2_MAX + 1)'(1) << cfg_win_log2;
    last_edge = (wcnt + 1'b1 == w);
    // this edge's sample is the integrator before this edge's hop: in the frame of dsh
  end

  // shifts by the window's log2 length as constant shifts picked by a one-hot register
  // (AND-OR): a shifter shared between the hop's outcomes would put the decision before
  // the sums (docs/notes/rtl-timing-shared-shifter.md, attempt 1)
  function automatic logic signed [SW+3:0] shl_k(input logic signed [SW+3:0] v);
    logic signed [SW+3:0] r;
    r = '0;
    for (int j = 0; j <= LOG2_MAX; j++) r = r | ({(SW+4){k_oh[j]}} & (v <<< j));
    return r;
  endfunction
  function automatic logic signed [SW+3:0] shr_k(input logic signed [SW+3:0] v);
    logic signed [SW+3:0] r;
    r = '0;
    for (int j = 0; j <= LOG2_MAX; j++) r = r | ({(SW+4){k_oh[j]}} & (v >>> j));
    return r;
  endfunction

  // The hop's three outcomes (h = 0 none, 1 up, 2 down) summed before the decision
  // (R3's shift of the window's frame), and the decisions' two lanes (u: UPD = u);
  // upd_q only selects at the registers (R9's half cycle, review U3).
  // The mean as one sum shifted once: floor((s + d 2^k) / 2^k) = floor(s / 2^k) + d.
  for (genvar h = 0; h < 3; h++) begin : g_hop
    logic signed [DW-1:0]   delta;   // this edge's hop: 0, -step_up, +step_dn
    logic signed [DW-1:0]   dsh_d;   // dsh including this edge's hop
    logic signed [SW+3:0]   tot;     // wacc after this edge: sum + dsh_d 2^k, one sum of registers
    logic signed [SW+3:0]   mean_d;  // the window's mean in the last code, before the clip
    logic [15:0]            mean_c;  // clipped to 0..32.0
    logic                   over;    // the mean is above 32.0
    always_comb begin
      delta  = (h == 1) ? -step_up : ((h == 2) ? step_dn : '0);
      dsh_d  = dsh + delta;
      tot    = wacc + (SW+4)'($signed({1'b0, int_q})) - (SW+4)'(dsh) + shl_k((SW+4)'(delta));
      mean_d = shr_k(tot);
      // the clip judged on the sum beside its shift: floor(tot / 2^k) > MEAN_MAX <=>
      // tot >= (MEAN_MAX + 1) 2^k, and the mean's sign is the sum's
      over   = (tot >= shl_k((SW+4)'(MEAN_MAX) + (SW+4)'(1)));
      mean_c = tot[SW+3] ? 16'd0 : (over ? 16'(MEAN_MAX) : 16'(mean_d));
    end
  end
  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic [7:0]           run_d;   // run including this decision, saturating
    logic [7:0]           max_d;   // longest run including this decision
    logic [LOG2_MAX:0]    ups_d;   // UP count including this edge
    logic [LOG2_MAX+1:0]  two_ups; // 2 ups
    logic [LOG2_MAX+1:0]  dev;     // |2 ups - W|
    logic                 alt;     // the window's decisions alternate
    always_comb begin
      run_d   = (wrun != 8'd0 && 1'(u) == wlast) ? ((wrun == 8'hff) ? wrun : wrun + 8'd1) : 8'd1;
      max_d   = (run_d > wmax) ? run_d : wmax;
      ups_d   = wups + (LOG2_MAX + 1)'(u);
      two_ups = {ups_d, 1'b0};
      dev     = (two_ups >= {1'b0, w}) ? (two_ups - {1'b0, w}) : ({1'b0, w} - two_ups);
      alt     = (max_d <= cfg_shift_run) && (dev <= ({1'b0, w} >> 1));
    end
  end
  assign h_up = upd_q ? hop_up_l[1] : hop_up_l[0];
  assign h_dn = upd_q ? hop_dn_l[1] : hop_dn_l[0];
  // the hop's outcome selected as AND-OR, not a mux: synthesis merges adders that feed
  // one mux into one adder behind it (opt_share), which puts the decision first
  assign dsh_n  = ({DW{h_up}} & g_hop[1].dsh_d) | ({DW{h_dn}} & g_hop[2].dsh_d)
                | ({DW{!h_up && !h_dn}} & g_hop[0].dsh_d);
  assign wacc_n = ({(SW+4){h_up}} & g_hop[1].tot) | ({(SW+4){h_dn}} & g_hop[2].tot)
                | ({(SW+4){!h_up && !h_dn}} & g_hop[0].tot);
  assign mean_n = ({16{h_up}} & g_hop[1].mean_c) | ({16{h_dn}} & g_hop[2].mean_c)
                | ({16{!h_up && !h_dn}} & g_hop[0].mean_c);

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      wcnt     <= '0;
      wacc     <= '0;
      dsh      <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wlast    <= 1'b0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
      win_alt  <= 1'b0;
    end else if (!active || clear) begin
      wcnt     <= '0;
      wacc     <= '0;
      dsh      <= '0;
      wups     <= '0;
      wrun     <= 8'd0;
      wmax     <= 8'd0;
      win_done <= 1'b0;
    end else begin
      wrun  <= upd_q ? g_lane[1].run_d : g_lane[0].run_d;
      wlast <= upd_q;
      if (last_edge) begin
        win_done <= 1'b1;
        win_alt  <= upd_q ? g_lane[1].alt : g_lane[0].alt;
        wcnt     <= '0;
        wacc     <= '0;
        dsh      <= '0;
        wups     <= '0;
        wmax     <= 8'd0;
      end else begin
        win_done <= 1'b0;
        wcnt     <= wcnt + 1'b1;
        wacc     <= wacc_n;
        dsh      <= dsh_n;
        wups     <= upd_q ? g_lane[1].ups_d : g_lane[0].ups_d;
        wmax     <= upd_q ? g_lane[1].max_d : g_lane[0].max_d;
      end
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      cfg_win_log2 <= reg_defaults_pkg::SHIFT_WIN1_LOG2_RST;  // parked: gear 1's
      k_oh         <= (LOG2_MAX + 1)'(1) << reg_defaults_pkg::SHIFT_WIN1_LOG2_RST;
    end else begin
      cfg_win_log2 <= cfg_win_log2_n;
      k_oh         <= (cfg_win_log2_n >= 3'(LOG2_MAX)) ? (LOG2_MAX + 1)'(1) << LOG2_MAX
                                                     : (LOG2_MAX + 1)'(1) << cfg_win_log2_n;
    end
  end

  // The mean is taken at every window's last edge in gear 0 or 1, also one that a clear
  // ends: it is read only with win_done, which such an edge leaves low (the clear, a
  // function of seq's state and count, stays off this register's enable)
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n)                win_mean <= 16'd0;
    else if (active && last_edge) win_mean <= mean_n;
  end

endmodule
