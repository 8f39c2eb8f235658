// selftest: steps the coarse code with the loop open and expects the monitor to see
// the step. It parks the loop through seq, counts a window at the kept code, forces C
// by ST_STEP (down when up would pass 63) and counts a window again; it passes when
// the count moved the step's way by ST_MIN_COUNTS and the monitor flagged that window.
// A lost reference or 2^TIMEOUT_LOG2 cycles fails it; C is restored either way.
// Clock: clk_fb. Reset: rst_fb_n (idle, no override, passed = failed = 0).

module selftest #(
  parameter int WIN_SLICES   = 8,  // slices in the monitor's sliding window
  parameter int TIMEOUT_LOG2 = 14  // the whole test's limit, 2^N clk_fb cycles
) (
  input  logic               clk_fb,          // loop clock
  input  logic               rst_fb_n,        // loop core reset, active low
  input  logic               start,           // pulse (register block): run the test
  input  logic [5:0]         cfg_step,        // ST_STEP, coarse codes (8)
  input  logic [7:0]         cfg_min_counts,  // ST_MIN_COUNTS (3)
  input  logic [7:0]         cfg_settle,      // ST_SETTLE, clk_fb cycles (16)
  input  logic [5:0]         c_kept,          // loop_filter's coarse code (frozen while open)
  input  logic               open_ack,        // seq: the loop is parked
  input  logic [11:0]        mon_cnt,         // monitor: count of the last window
  input  logic               mon_cnt_valid,   // monitor: pulse, a slice ended (a new window count)
  input  logic               mon_freq_hi,     // monitor: that window was above MON_CNT_MAX
  input  logic               mon_freq_lo,     // monitor: that window was below MON_CNT_MIN
  input  logic               ref_lost,        // monitor: lost reference (aborts)
  output logic               open_req,        // to seq: open (park) the loop
  output logic [5:0]         c_ovr,           // coarse code to force while c_ovr_valid
  output logic               c_ovr_valid,     // 1: C = c_ovr (clkgen's mux after loop_filter)
  output logic               busy,            // test running
  output logic               passed,          // last test passed (pass bit)
  output logic               failed,          // last test failed (fail bit)
  output logic signed [12:0] delta            // step - base, counts (last test)
);

  typedef enum logic [2:0] {
    S_IDLE    = 3'd0,  // waiting for start
    S_OPEN    = 3'd1,  // open_req high, waiting for open_ack
    S_BASE    = 3'd2,  // counting windows at the kept code
    S_SETTLE  = 3'd3,  // stepped code settling
    S_STEP    = 3'd4,  // counting windows at the stepped code
    S_RESTORE = 3'd5,  // kept code back, settling
    S_CLOSE   = 3'd6   // open_req low, done
  } state_t;

  state_t                 state;
  logic [3:0]             wins;     // slices ended in this state
  logic [7:0]             settle;   // settling cycles done
  logic [11:0]            base;     // count at the kept code
  logic                   up;       // the step goes up
  logic                   verdict;  // the result, taken at the stepped window
  logic [TIMEOUT_LOG2:0]  age;      // cycles since start

  logic [6:0]             c_up;     // c_kept + step
  logic signed [12:0]     d_now;    // mon_cnt - base
  logic                   abort;    // lost reference or time out

  // continuous assignments (not always_comb) for the part selects: Icarus keeps exact sensitivities
  assign c_up  = {1'b0, c_kept} + {1'b0, cfg_step};
  assign d_now = $signed({1'b0, mon_cnt}) - $signed({1'b0, base});
  assign abort = ref_lost || age[TIMEOUT_LOG2];

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      state       <= S_IDLE;
      wins        <= 4'd0;
      settle      <= 8'd0;
      base        <= 12'd0;
      up          <= 1'b1;
      verdict     <= 1'b0;
      age         <= '0;
      open_req    <= 1'b0;
      c_ovr       <= 6'd0;
      c_ovr_valid <= 1'b0;
      busy        <= 1'b0;
      passed  <= 1'b0;
      failed  <= 1'b0;
      delta       <= 13'sd0;
    end else begin
      if (state != S_IDLE && !age[TIMEOUT_LOG2]) age <= age + 1'b1;
      case (state)
        S_IDLE: begin
          if (start) begin
            passed  <= 1'b0;
            failed  <= 1'b0;
            delta    <= 13'sd0;
            verdict  <= 1'b0;
            age      <= '0;
            busy     <= 1'b1;
            open_req <= 1'b1;
            state    <= S_OPEN;
          end
        end
        S_OPEN: begin
          if (abort) begin
            settle <= 8'd0;
            state  <= S_RESTORE;
          end else if (open_ack) begin
            wins  <= 4'd0;
            up    <= (c_up <= 7'd63);
            state <= S_BASE;
          end
        end
        S_BASE: begin
          if (abort) begin
            settle <= 8'd0;
            state  <= S_RESTORE;
          end else if (mon_cnt_valid) begin
            if ({28'd0, wins} == WIN_SLICES) begin
              base        <= mon_cnt;
              c_ovr       <= up ? c_up[5:0] : ((c_kept >= cfg_step) ? c_kept - cfg_step : 6'd0);
              c_ovr_valid <= 1'b1;
              settle      <= 8'd0;
              state       <= S_SETTLE;
            end else begin
              wins <= wins + 4'd1;
            end
          end
        end
        S_SETTLE: begin
          if (abort) begin
            c_ovr_valid <= 1'b0;
            settle      <= 8'd0;
            state       <= S_RESTORE;
          end else if ({1'b0, settle} + 9'd1 >= {1'b0, cfg_settle}) begin
            wins  <= 4'd0;
            state <= S_STEP;
          end else begin
            settle <= settle + 8'd1;
          end
        end
        S_STEP: begin
          if (abort) begin
            c_ovr_valid <= 1'b0;
            settle      <= 8'd0;
            state       <= S_RESTORE;
          end else if (mon_cnt_valid) begin
            if ({28'd0, wins} == WIN_SLICES) begin
              delta       <= d_now;
              verdict     <= up ? (d_now >= $signed({5'd0, cfg_min_counts}) && mon_freq_hi)
                                : (-d_now >= $signed({5'd0, cfg_min_counts}) && mon_freq_lo);
              c_ovr_valid <= 1'b0;
              settle      <= 8'd0;
              state       <= S_RESTORE;
            end else begin
              wins <= wins + 4'd1;
            end
          end
        end
        S_RESTORE: begin
          c_ovr_valid <= 1'b0;
          if ({1'b0, settle} + 9'd1 >= {1'b0, cfg_settle}) begin
            open_req <= 1'b0;
            state    <= S_CLOSE;
          end else begin
            settle <= settle + 8'd1;
          end
        end
        S_CLOSE: begin
          passed  <= verdict;
          failed  <= !verdict;
          busy  <= 1'b0;
          state <= S_IDLE;
        end
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
