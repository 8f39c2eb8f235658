// lock_detect: lock flag and loss of lock in gear 2, from the early/late density
// and the longest run of equal decisions (the phase criteria) and from the
// monitor's frequency count (R1), as LOCK_RULE selects.
//
// Phase criteria (LOCK_RULE bit 0):
//   a window of LOCK_WIN cycles is good when
//     LOCK_WIN/2 - LOCK_WIN/4 <= (UP decisions in it) <= LOCK_WIN/2 + LOCK_WIN/4
//     and no run of equal decisions reached RUN_LOCK in it;
//   they hold after LOCK_GOOD good windows in a row;
//   a run of equal decisions reaching RUN_MAX breaks them: lock falls, lost pulses.
// Count criterion (LOCK_RULE bit 1), from the monitor:
//   cnt_full high (a whole window since gear 1 began): the lock needs freq_ok, and
//   a count outside its window (cnt_full and not freq_ok) drops the lock and
//   pulses lost. A 1 % frequency step runs only ~50 cycles on the wrapped phase,
//   below RUN_MAX: the count catches it.
//   cnt_full low: the lock needs part_in and part_ok, the window so far with its
//   missing slices at their aim (at least one slice since gear 1 began); it
//   neither drops the lock with lost nor re-phases, it only keeps the flag low.
//   (Before: the count did not judge until it was whole, so with a DCO 1 GHz fast
//   and no band in reach the phase criteria alone raised the lock, on a fast phase
//   wrap that looks alternating, for ~1.5 us after each re-phase, and the spine
//   gate opened at a wrong frequency: R12, R1, docs/notes/lock-false-no-band.md.)
//   LOCK_RULE = 1: phase criteria alone; 3: both (the default); 2: the count
//   alone (lock once a whole window is counted and in its limits).
// enable: gear 2 is running. hold: a hop in tracking is settling in gear 1 (R3):
// the checks and the windows are blanked and the lock flag is kept.
// Neither: all cleared, lock low.
// Outputs are registers; the count is read from the monitor's registers, so it
// acts one cycle after the monitor's edge.
// Timing: each register's next value in gear 2 is computed for both decisions
// (g_lane[u]: UPD = u) from rising-edge state; upd_q picks the lane at the
// registers (R9).
// Clock: clk_fb. Reset: rst_fb_n (not locked).

module lock_detect (
  input  logic       clk_fb,         // loop clock
  input  logic       rst_fb_n,       // synchronised reset, active low
  input  logic       upd_q,          // decision, captured on clk_fb's falling edge
  input  logic       enable,         // gear 2: count windows and runs
  input  logic       hold,           // hop settling: blank the checks, keep lock
  input  logic       cnt_full,       // monitor: a whole count window since gear 1 began
  input  logic       freq_ok,        // monitor: that window's count within MON_CNT_MIN..MAX
  input  logic       part_in,        // monitor: a slice counted since gear 1 began
  input  logic       part_ok,        // monitor: the window so far, missing slices at their aim, within MIN..MAX
  input  logic [1:0] cfg_lock_rule,  // bit 0: phase criteria, bit 1: count criterion (default 3)
  input  logic [7:0] cfg_lock_win,   // window length, cycles (default 32)
  input  logic [3:0] cfg_lock_good,  // good windows in a row for lock (default 1)
  input  logic [7:0] cfg_run_lock,   // a run this long spoils a window (default 24)
  input  logic [7:0] cfg_run_max,    // a run this long drops lock (default 96)
  output logic       lock,           // lock flag
  output logic       lost,           // one-cycle pulse: loss of lock (run or count) in gear 2
  output logic [7:0] longest_run     // longest run of equal decisions since gear 2 was entered
);

  logic [7:0] win_cnt;    // cycles done in the current window
  logic [7:0] ups;        // UP decisions in the current window
  logic       spoiled;    // a run reached RUN_LOCK in the current window
  logic [3:0] good_cnt;   // good windows in a row
  logic [7:0] run;        // length of the current run of equal decisions (0: none yet)
  logic       last;       // the previous decision
  logic       plock;      // the phase criteria hold

  logic       win_end;    // this decision closes the window
  logic [7:0] ups_lo;     // LOCK_WIN/2 - LOCK_WIN/4
  logic [7:0] ups_hi;     // LOCK_WIN/2 + LOCK_WIN/4
  logic       count_bad;  // count criterion on and a whole window outside its limits
  logic       count_ok;   // the count lets the lock stand
  logic       rule_phase; // LOCK_RULE bit 0
  logic       rule_count; // LOCK_RULE bit 1

  // continuous assignments (not always_comb) for the bit selects: Icarus keeps exact sensitivities
  assign rule_phase = cfg_lock_rule[0];
  assign rule_count = cfg_lock_rule[1];

  always_comb begin
    win_end   = (win_cnt + 8'd1 >= cfg_lock_win);
    ups_lo    = (cfg_lock_win >> 1) - (cfg_lock_win >> 2);
    ups_hi    = (cfg_lock_win >> 1) + (cfg_lock_win >> 2);
    count_bad = rule_count && cnt_full && !freq_ok;
    // rule 3: the whole count when it is in, else the window so far (at least a
    // slice); rule 2: the whole count alone must pass
    count_ok  = !rule_count || (rule_phase ? (cnt_full ? freq_ok : (part_in && part_ok))
                                           : (cnt_full && freq_ok));
  end

  // The two lanes: the registers' next values in gear 2 (enable, no hold) for UPD = u.
  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic [7:0] run_d;      // run including this decision, saturating
    logic [7:0] ups_d;      // UP count including this decision
    logic       spoiled_d;  // window spoiled including this decision
    logic       good;       // the window that closes now is good
    logic       run_bad;    // phase criteria on and a run reached RUN_MAX
    logic       plock_d;    // plock after this edge
    logic       lock_n;     // lock after this edge
    logic [7:0] longest_n;  // longest_run after this edge
    logic       lost_n;     // lost after this edge
    logic [3:0] good_cnt_n; // the window counters after this edge
    logic [7:0] win_cnt_n;
    logic [7:0] ups_n;
    logic       spoiled_n;
    always_comb begin
      run_d     = (run != 8'd0 && 1'(u) == last) ? ((run == 8'hff) ? run : run + 8'd1) : 8'd1;
      ups_d     = ups + 8'(u);
      spoiled_d = spoiled | (run_d >= cfg_run_lock);
      good      = !spoiled_d && ups_d >= ups_lo && ups_d <= ups_hi;
      run_bad   = rule_phase && (run_d >= cfg_run_max);
      plock_d   = plock;
      if (run_bad || count_bad)
        plock_d = 1'b0;
      else if (win_end && good && ({1'b0, good_cnt} + 5'd1 >= {1'b0, cfg_lock_good}))
        plock_d = 1'b1;
      lock_n    = (plock_d || !rule_phase) && count_ok && !(run_bad || count_bad);
      longest_n = (run_d > longest_run) ? run_d : longest_run;
      lost_n     = run_bad || count_bad;
      good_cnt_n = good_cnt;
      win_cnt_n  = win_cnt + 8'd1;
      ups_n      = ups_d;
      spoiled_n  = spoiled_d;
      if (run_bad || count_bad) begin       // loss of lock: start again
        good_cnt_n = 4'd0;
        win_cnt_n  = 8'd0;
        ups_n      = 8'd0;
        spoiled_n  = 1'b0;
      end else if (win_end) begin
        win_cnt_n = 8'd0;
        ups_n     = 8'd0;
        spoiled_n = 1'b0;
        if (good) good_cnt_n = (good_cnt != 4'hf) ? good_cnt + 4'd1 : good_cnt;
        else      good_cnt_n = 4'd0;
      end
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      win_cnt     <= 8'd0;
      ups         <= 8'd0;
      spoiled     <= 1'b0;
      good_cnt    <= 4'd0;
      run         <= 8'd0;
      last        <= 1'b0;
      plock       <= 1'b0;
      lock        <= 1'b0;
      lost        <= 1'b0;
      longest_run <= 8'd0;
    end else if (enable && !hold) begin
      // upd_q picks the lane at each register's D input
      run         <= upd_q ? g_lane[1].run_d      : g_lane[0].run_d;
      last        <= upd_q;
      plock       <= upd_q ? g_lane[1].plock_d    : g_lane[0].plock_d;
      lock        <= upd_q ? g_lane[1].lock_n     : g_lane[0].lock_n;
      longest_run <= upd_q ? g_lane[1].longest_n  : g_lane[0].longest_n;
      lost        <= upd_q ? g_lane[1].lost_n     : g_lane[0].lost_n;
      good_cnt    <= upd_q ? g_lane[1].good_cnt_n : g_lane[0].good_cnt_n;
      win_cnt     <= upd_q ? g_lane[1].win_cnt_n  : g_lane[0].win_cnt_n;
      ups         <= upd_q ? g_lane[1].ups_n      : g_lane[0].ups_n;
      spoiled     <= upd_q ? g_lane[1].spoiled_n  : g_lane[0].spoiled_n;
    end else begin
      // hold: blank the checks and windows, keep lock and longest_run;
      // neither enable nor hold: clear all
      win_cnt  <= 8'd0;
      ups      <= 8'd0;
      spoiled  <= 1'b0;
      good_cnt <= 4'd0;
      run      <= 8'd0;
      lost     <= 1'b0;
      if (!hold) begin
        plock       <= 1'b0;
        lock        <= 1'b0;
        longest_run <= 8'd0;
      end
    end
  end

endmodule
