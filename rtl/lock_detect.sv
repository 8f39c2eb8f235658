// lock_detect: the lock flag and loss of lock in gear 2, from the phase criteria
// (density and longest run of the decisions in windows of LOCK_WIN) and the
// monitor's frequency count, as LOCK_RULE selects. A run of RUN_MAX or a whole count
// outside its limits drops the lock (lost); while locked, a run of RUN_RIDE pulses
// ride instead, and until seq's learning is done a good window pulses ready.
// Clock: clk_fb. Reset: rst_fb_n (not locked).

module lock_detect (
  input  logic       clk_fb,         // loop clock
  input  logic       rst_fb_n,       // synchronised reset, active low
  input  logic       upd_q,          // decision, captured on clk_fb's falling edge
  input  logic       enable,         // gear 2: count windows and runs
  input  logic       hold,           // hop settling or ride: blank the checks, keep lock
  input  logic       ride_mode,      // with hold: a ride-through runs, the run and the count still judge
  input  logic       cnt_full,       // monitor: a whole count window since gear 1 began
  input  logic       freq_ok,        // monitor: that window's count within MON_CNT_MIN..MAX
  input  logic       part_in,        // monitor: a slice counted since gear 1 began
  input  logic       part_ok,        // monitor: the window so far, missing slices at their aim, within MIN..MAX
  input  logic [1:0] cfg_lock_rule,  // bit 0: phase criteria, bit 1: count criterion (default 3)
  input  logic [7:0] cfg_lock_win,   // window length, cycles (default 32)
  input  logic [3:0] cfg_lock_good,  // good windows in a row for lock (default 1)
  input  logic [7:0] cfg_run_lock,   // a run this long spoils a window (default 24)
  input  logic [7:0] cfg_run_max,    // a run this long drops lock (default 96)
  input  logic [7:0] cfg_run_ride,   // a run this long while locked rides through (default 34)
  input  logic       lock_en,        // seq: the lock may rise on a good window (learning done)
  input  logic       lock_set,       // seq: raise the lock now (nothing more to learn)
  output logic       lock,           // lock flag
  output logic       lost,           // one-cycle pulse: loss of lock (run or count) in gear 2 or a ride
  output logic       ride,           // one-cycle pulse: a run of RUN_RIDE while locked in gear 2
  output logic       ride_keep,      // with ride: another ride ran since the last good window
  output logic       ready,          // one-cycle pulse: a window would have raised the lock (lock_en low)
  output logic       ride_esc,       // in a ride: its run is RIDE_ESC, RIDE_ESC + 16, ... long (seq doubles the gain)
  output logic       ride_long,      // in a ride: its run is RUN_RIDE long or more (seq's timeout waits)
  output logic [7:0] longest_run     // longest run of equal decisions since gear 2 was entered
);

  localparam logic [7:0] RIDE_ESC     = 8'd160;  // a ride's run this long: ~300 ps of hit at one unit a cycle
  localparam logic [7:0] RIDE_RUN_MAX = 8'd255;  // a ride's run this long drops the lock (the count's end)

  logic [7:0] win_cnt;    // cycles done in the current window
  logic [7:0] ups;        // UP decisions in the current window
  logic       spoiled;    // a run reached RUN_LOCK in the current window
  logic [3:0] good_cnt;   // good windows in a row
  logic [7:0] run;        // length of the current run of equal decisions (0: none yet)
  logic       last;       // the previous decision
  logic       plock;      // the phase criteria hold

  logic [7:0] run_d;      // run including this decision, saturating
  logic [7:0] ups_d;      // UP count including this decision
  logic       spoiled_d;  // window spoiled including this decision
  logic       win_end;    // this decision closes the window
  logic [7:0] ups_lo;     // LOCK_WIN/2 - LOCK_WIN/4
  logic [7:0] ups_hi;     // LOCK_WIN/2 + LOCK_WIN/4
  logic       good;       // the window that closes now is good
  logic       run_bad;    // phase criteria on and a run reached RUN_MAX
  logic       count_bad;  // count criterion on and a whole window outside its limits
  logic       count_ok;   // the count lets the lock stand
  logic       plock_d;    // plock after this edge
  logic       rule_phase; // LOCK_RULE bit 0
  logic       rule_count; // LOCK_RULE bit 1
  logic       ride_d;     // this decision starts a ride-through
  logic       rise;       // this window raises the phase criteria
  logic       ride_rep;   // a ride ran and no good window since
  logic       ride_arm;   // no good window since the lock rose: no ride

  // continuous assignments (not always_comb) for the bit selects: Icarus keeps exact sensitivities
  assign rule_phase = cfg_lock_rule[0];
  assign rule_count = cfg_lock_rule[1];
  assign ride_esc   = (run >= RIDE_ESC) && (run[3:0] == 4'd0);   // RIDE_ESC is a multiple of 16
  assign ride_long  = (run >= cfg_run_ride);

  always_comb begin
    run_d     = (run != 8'd0 && upd_q == last) ? ((run == 8'hff) ? run : run + 8'd1) : 8'd1;
    ups_d     = ups + {7'd0, upd_q};
    spoiled_d = spoiled | (run_d >= cfg_run_lock);
    win_end   = (win_cnt + 8'd1 >= cfg_lock_win);
    ups_lo    = (cfg_lock_win >> 1) - (cfg_lock_win >> 2);
    ups_hi    = (cfg_lock_win >> 1) + (cfg_lock_win >> 2);
    good      = !spoiled_d && ups_d >= ups_lo && ups_d <= ups_hi;
    run_bad   = rule_phase && (run_d >= ((hold && ride_mode) ? RIDE_RUN_MAX : cfg_run_max));
    count_bad = rule_count && cnt_full && !freq_ok;
    // rule 3: the whole count when it is in, else the window so far (at least a
    // slice); rule 2: the whole count alone must pass
    count_ok  = !rule_count || (rule_phase ? (cnt_full ? freq_ok : (part_in && part_ok))
                                           : (cnt_full && freq_ok));
    ride_d    = lock && !ride_arm && rule_phase && !(run_bad || count_bad) && (run_d >= cfg_run_ride);
    rise      = win_end && good && ({1'b0, good_cnt} + 5'd1 >= {1'b0, cfg_lock_good});
    plock_d   = plock;
    if (run_bad || count_bad)
      plock_d = 1'b0;
    else if ((rise && lock_en) || lock_set)
      plock_d = 1'b1;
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
      ride        <= 1'b0;
      ride_arm    <= 1'b1;
      ride_rep    <= 1'b0;
      ride_keep   <= 1'b0;
      ready       <= 1'b0;
      longest_run <= 8'd0;
    end else if (enable && !hold) begin
      ready     <= rule_phase && rise && !lock_en && !(run_bad || count_bad);
      ride      <= ride_d;
      ride_keep <= ride_d && ride_rep;
      if (ride_d)
        ride_rep <= 1'b1;
      else if (!(run_bad || count_bad) && win_end && good)
        ride_rep <= 1'b0;
      if (run_bad || count_bad || !lock)
        ride_arm <= 1'b1;
      else if (win_end && good)
        ride_arm <= 1'b0;               // a good window while locked: the next long run may ride
      run   <= ride_d ? 8'd0 : run_d;   // the ride's run counts from here
      last  <= upd_q;
      plock <= plock_d;
      lock  <= (plock_d || !rule_phase) && count_ok && !(run_bad || count_bad);
      if (run_d > longest_run)
        longest_run <= run_d;
      if (run_bad || count_bad) begin       // loss of lock: start again
        lost     <= 1'b1;
        good_cnt <= 4'd0;
        win_cnt  <= 8'd0;
        ups      <= 8'd0;
        spoiled  <= 1'b0;
      end else begin
        lost <= 1'b0;
        if (win_end) begin
          win_cnt <= 8'd0;
          ups     <= 8'd0;
          spoiled <= 1'b0;
          if (good) begin
            if (good_cnt != 4'hf)
              good_cnt <= good_cnt + 4'd1;
          end else begin
            good_cnt <= 4'd0;
          end
        end else begin
          win_cnt <= win_cnt + 8'd1;
          ups     <= ups_d;
          spoiled <= spoiled_d;
        end
      end
    end else if (hold && ride_mode) begin
      // ride: windows blanked, lock kept; a run of RIDE_RUN_MAX or a bad count drops it
      ride      <= 1'b0;
      ride_keep <= 1'b0;
      ready     <= 1'b0;
      win_cnt  <= 8'd0;
      ups      <= 8'd0;
      spoiled  <= 1'b0;
      good_cnt <= 4'd0;
      last     <= upd_q;
      if (run_bad || count_bad) begin
        run   <= 8'd0;
        lost  <= 1'b1;
        plock <= 1'b0;
        lock  <= 1'b0;
      end else begin
        run  <= run_d;
        lost <= 1'b0;
      end
    end else begin
      // hold: blank the checks and windows, keep lock and longest_run;
      // neither enable nor hold: clear all
      win_cnt  <= 8'd0;
      ups      <= 8'd0;
      spoiled  <= 1'b0;
      good_cnt <= 4'd0;
      run      <= 8'd0;
      lost     <= 1'b0;
      ride     <= 1'b0;
      ride_keep <= 1'b0;
      ready    <= 1'b0;
      if (!hold) begin
        ride_arm    <= 1'b1;
        ride_rep    <= 1'b0;
        plock       <= 1'b0;
        lock        <= 1'b0;
        longest_run <= 8'd0;
      end
    end
  end

endmodule
