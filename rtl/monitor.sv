// monitor: frequency count, early/late density, longest run, lost reference and
// coarse hops, for regs, lock_detect, seq and selftest. clk_fb edges are counted over
// a sliding window of 8 slices of MON_SLICE ref/4 periods and judged against
// MON_CNT_MIN..MAX at each slice's end; before the window is whole, the part so far is
// judged with its missing slices at their aim (part_ok). No ref4_rise for
// MON_REF_LOST cycles raises ref_lost, and 4 in a row clear it.
// Clock: clk_fb. Reset: rst_fb_n (all clear).

module monitor #(
  parameter int SLICES = 8           // slices in the sliding window
) (
  input  logic        clk_fb,        // loop clock
  input  logic        rst_fb_n,      // loop core reset, active low
  input  logic        upd_q,         // THE capture flop of UPD (clkgen, falling edge)
  input  logic        ref4_rise,     // refdiv4_sync: one cycle a ref/4 rising edge
  input  logic        enable,        // gear 2: density and run checks count
  input  logic        blank,         // hop settling or ride: density and run checks blanked
  input  logic        hop,           // loop_filter: the coarse code hopped (pulse)
  input  logic        clear,         // pulse: clear the hop count
  input  logic        restart,       // parked, or gear 1 begins: discard the frequency window
  input  logic        check,         // tracking: out-of-window counts raise freq_ev
  input  logic [5:0]  cfg_slice,     // MON_SLICE, ref/4 periods a slice (8; 1 to 32)
  input  logic [11:0] cfg_cnt_min,   // MON_CNT_MIN (255)
  input  logic [11:0] cfg_cnt_max,   // MON_CNT_MAX (257)
  input  logic [8:0]  cfg_dens_lo,   // MON_DENS_LO, UP decisions in 256 (64)
  input  logic [8:0]  cfg_dens_hi,   // MON_DENS_HI (192)
  input  logic [7:0]  cfg_run_max,   // MON_RUN_MAX (64)
  input  logic [7:0]  cfg_ref_lost,  // MON_REF_LOST, clk_fb cycles (64)
  output logic [11:0] cnt,           // clk_fb edges in the last window
  output logic        cnt_valid,     // pulse: cnt and freq_* are new (each slice, once 8 are in)
  output logic        cnt_full,      // a whole window counted since the last restart or lost reference
  output logic        part_in,       // a slice counted since the last restart or lost reference
  output logic        part_ok,       // the window so far (missing slices at their aim) within MON_CNT_MIN .. MAX
  output logic        freq_ok,       // last window within MON_CNT_MIN .. MON_CNT_MAX, reference present
  output logic        freq_hi,       // last window above MON_CNT_MAX
  output logic        freq_lo,       // last window below MON_CNT_MIN
  output logic        freq_ev,       // pulse: a window outside its limits, while check
  output logic [8:0]  dens,          // UP decisions in the last density window (of 256)
  output logic        dens_ev,       // pulse: a density window outside its limits
  output logic [7:0]  run_long,      // longest run in the last density window
  output logic        run_ev,        // pulse: a run reached MON_RUN_MAX
  output logic        ref_lost,      // no ref/4 edge for MON_REF_LOST cycles (level)
  output logic        lost_ev,       // pulse: ref_lost rose
  output logic [7:0]  hop_cnt        // hops since clear, saturating at 255
);

  // frequency window
  logic        win_on;            // a slice is open
  logic [5:0]  sl_edges;          // ref4_rise since it opened
  logic [7:0]  fcnt;              // clk_fb edges since it opened, saturating
  logic [7:0]  fmeas;             // fcnt including this edge
  logic [7:0]  slice_q [SLICES];  // the last SLICES slice counts
  logic [2:0]  wr_ptr;            // slot of the oldest slice
  logic [3:0]  filled;            // slices in the window (0 .. SLICES)
  logic [11:0] sum;               // sum of the slices in the window
  logic [11:0] sum_d;             // the sum with this slice in, the oldest out
  logic [3:0]  missing;           // slices still missing from the window after this one
  logic [11:0] part_d;            // sum_d with the missing slices at their aim
  logic        over_d;            // part_d > MON_CNT_MAX (shared: once full, part_d is sum_d)
  logic        under_d;           // part_d < MON_CNT_MIN
  // density and run
  logic [7:0]  dcyc;       // cycles done in the density window
  logic [8:0]  ups;        // UP decisions in it
  logic [8:0]  ups_d;      // including this decision
  logic [7:0]  run;        // current run (0: none yet)
  logic [7:0]  run_d;      // including this decision, saturating
  logic        last;       // previous decision
  logic [7:0]  win_max;    // longest run in the density window
  logic [7:0]  win_max_d;  // including this decision
  logic        counting;   // density and run checks active
  // lost reference
  logic [7:0]  gap;        // clk_fb cycles since the last ref4_rise, saturating
  logic [2:0]  back;       // ref4_rise seen since the reference came back

  always_comb begin
    fmeas     = (fcnt == 8'hff) ? fcnt : fcnt + 8'd1;
    sum_d     = sum + {4'd0, fmeas} - ((filled == 4'(SLICES)) ? {4'd0, slice_q[wr_ptr]} : 12'd0);
    missing   = (filled >= 4'(SLICES - 1)) ? 4'd0 : 4'(SLICES - 1) - filled;
    part_d    = sum_d + 12'(missing * {cfg_slice, 2'b00});
    over_d    = (part_d > cfg_cnt_max);
    under_d   = (part_d < cfg_cnt_min);
    counting  = enable && !blank;
    run_d     = (run != 8'd0 && upd_q == last) ? ((run == 8'hff) ? run : run + 8'd1) : 8'd1;
    ups_d     = ups + {8'd0, upd_q};
    win_max_d = (run_d > win_max) ? run_d : win_max;
  end

  // Frequency count over the sliding window.
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      win_on    <= 1'b0;
      sl_edges  <= 6'd0;
      fcnt      <= 8'd0;
      for (int k = 0; k < SLICES; k++) slice_q[k] <= 8'd0;
      wr_ptr    <= 3'd0;
      filled    <= 4'd0;
      sum       <= 12'd0;
      cnt       <= 12'd0;
      cnt_valid <= 1'b0;
      cnt_full  <= 1'b0;
      part_in   <= 1'b0;
      part_ok   <= 1'b0;
      freq_ok   <= 1'b0;
      freq_hi   <= 1'b0;
      freq_lo   <= 1'b0;
      freq_ev   <= 1'b0;
    end else begin
      cnt_valid <= 1'b0;
      freq_ev   <= 1'b0;
      if (ref_lost || restart) begin           // discard, start the window again
        win_on   <= 1'b0;
        filled   <= 4'd0;
        sum      <= 12'd0;
        cnt_full <= 1'b0;
        part_in  <= 1'b0;
        part_ok  <= 1'b0;
        if (ref_lost) freq_ok <= 1'b0;
      end else if (ref4_rise && !win_on) begin
        win_on   <= 1'b1;
        sl_edges <= 6'd0;
        fcnt     <= 8'd0;
      end else if (ref4_rise && {1'b0, sl_edges} + 7'd1 >= {1'b0, cfg_slice}) begin
        slice_q[wr_ptr] <= fmeas;
        wr_ptr          <= wr_ptr + 3'd1;
        sum             <= sum_d;
        if (filled != 4'(SLICES)) filled <= filled + 4'd1;
        part_in         <= 1'b1;
        part_ok         <= !over_d && !under_d;
        if (filled + 4'd1 >= 4'(SLICES)) begin  // the window is full with this slice
          cnt       <= sum_d;
          cnt_valid <= 1'b1;
          cnt_full  <= 1'b1;
          freq_hi   <= over_d;                   // (no slice missing: part_d = sum_d)
          freq_lo   <= under_d;
          freq_ok   <= !over_d && !under_d;
          freq_ev   <= check && (over_d || under_d);
        end
        sl_edges <= 6'd0;
        fcnt     <= 8'd0;
      end else if (win_on) begin
        fcnt <= fmeas;
        if (ref4_rise) sl_edges <= sl_edges + 6'd1;
      end
    end
  end

  // Density and run of the decisions, in gear 2.
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      dcyc     <= 8'd0;
      ups      <= 9'd0;
      run      <= 8'd0;
      last     <= 1'b0;
      win_max  <= 8'd0;
      dens     <= 9'd0;
      dens_ev  <= 1'b0;
      run_long <= 8'd0;
      run_ev   <= 1'b0;
    end else if (counting) begin
      run    <= run_d;
      last   <= upd_q;
      run_ev <= (run_d >= cfg_run_max) && (run < cfg_run_max);
      dcyc   <= dcyc + 8'd1;                         // wraps: a window of 256
      if (dcyc == 8'hff) begin
        dens     <= ups_d;
        dens_ev  <= (ups_d < cfg_dens_lo) || (ups_d > cfg_dens_hi);
        run_long <= win_max_d;
        ups      <= 9'd0;
        win_max  <= 8'd0;
      end else begin
        dens_ev  <= 1'b0;
        ups      <= ups_d;
        win_max  <= win_max_d;
      end
    end else begin
      dcyc    <= 8'd0;
      ups     <= 9'd0;
      run     <= 8'd0;
      win_max <= 8'd0;
      dens_ev <= 1'b0;
      run_ev  <= 1'b0;
    end
  end

  // Lost reference.
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      gap      <= 8'd0;
      back     <= 3'd0;
      ref_lost <= 1'b0;
      lost_ev  <= 1'b0;
    end else begin
      lost_ev <= 1'b0;
      if (ref4_rise) begin
        gap <= 8'd0;
        if (ref_lost) begin
          if (back == 3'd3) begin
            ref_lost <= 1'b0;
            back     <= 3'd0;
          end else begin
            back <= back + 3'd1;
          end
        end
      end else begin
        if (gap != 8'hff) gap <= gap + 8'd1;
        if ({1'b0, gap} + 9'd1 >= {1'b0, cfg_ref_lost}) begin
          back <= 3'd0;
          if (!ref_lost) begin
            ref_lost <= 1'b1;
            lost_ev  <= 1'b1;
          end
        end
      end
    end
  end

  // Coarse hops.
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n)                      hop_cnt <= 8'd0;
    else if (clear)                     hop_cnt <= 8'd0;
    else if (hop && hop_cnt != 8'hff)   hop_cnt <= hop_cnt + 8'd1;
  end

endmodule
