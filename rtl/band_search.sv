// band_search: binary search of the coarse code, MSB first, by counting clk_fb edges
// over 64 ref/4 periods (256 reference cycles: 256 edges at 4.0 GHz). A trial code is
// kept when its count is not above 256 (C + 1 raises the frequency); an end code still
// more than SEARCH_MARGIN off raises no_band, parked at that end. MAN_BAND takes MAN_C
// at once, and a lost reference (freeze) restarts the step in progress.
// Clock: clk_fb. Reset: rst_fb_n (idle, code 32).

module band_search #(
  parameter int WIN_REF4 = 64,   // window, ref/4 periods (256 reference cycles)
  parameter int TARGET   = 256   // clk_fb edges in the window at 4.0 GHz (N = 32)
) (
  input  logic        clk_fb,        // loop clock, 103 to 153 MHz during the search
  input  logic        rst_fb_n,      // loop core reset, active low
  input  logic        start,         // level from seq: search while high
  input  logic        freeze,        // lost reference (monitor): discard the step, restart it after
  input  logic        ref4_rise,     // refdiv4_sync: one cycle a ref/4 rising edge
  input  logic [7:0]  cfg_settle,    // SEARCH_SETTLE, clk_fb cycles after each code change (16)
  input  logic [3:0]  cfg_margin,    // SEARCH_MARGIN, counts beyond 256 at an end code for no_band (1)
  input  logic        cfg_man_band,  // MAN_BAND: take cfg_man_c, no search
  input  logic [5:0]  cfg_man_c,     // MAN_C: manual coarse code
  output logic [5:0]  code,          // coarse code: the trial during the search, the result after
  output logic        busy,          // searching
  output logic        done,          // result ready (level, while start is high)
  output logic        no_band,       // no band in reach, parked at the nearer end (until the next search)
  output logic [11:0] last_cnt       // clk_fb edges counted in the last window (status)
);

  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,  // waiting for start
    S_SETTLE = 3'd1,  // trial code on the DCO, settling
    S_ALIGN  = 3'd2,  // waiting for the ref4_rise that opens the window
    S_COUNT  = 3'd3,  // counting clk_fb edges until the window's last ref4_rise
    S_DONE   = 3'd4   // result on code, done high
  } state_t;

  state_t      state;
  logic [5:0]  result;     // bits decided so far
  logic [2:0]  bit_idx;    // bit under trial, 5 .. 0
  logic        end_check;  // counting code 0 after a search that ended at 0
  logic [7:0]  settle;     // settling cycles done
  logic [11:0] cnt;        // clk_fb edges since the window opened
  logic [6:0]  edges;      // ref4_rise seen since the window opened

  logic [11:0] meas;       // the window's count, at its last ref4_rise
  logic        slow_ok;    // meas <= TARGET: the trial code is not too high
  logic [5:0]  kept;       // result with this trial's bit decided
  logic [5:0]  next_bit;   // the next bit under trial, one-hot

  always_comb begin
    meas     = (cnt == 12'hfff) ? cnt : cnt + 12'd1;
    slow_ok  = (meas <= 12'(TARGET));
    kept     = slow_ok ? (result | (6'd1 << bit_idx)) : result;
    next_bit = (bit_idx == 3'd0) ? 6'd0 : (6'd1 << (bit_idx - 3'd1));
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      state     <= S_IDLE;
      result    <= 6'd0;
      bit_idx   <= 3'd5;
      end_check <= 1'b0;
      settle    <= 8'd0;
      cnt       <= 12'd0;
      edges     <= 7'd0;
      code      <= 6'd32;
      busy      <= 1'b0;
      done      <= 1'b0;
      no_band   <= 1'b0;
      last_cnt  <= 12'd0;
    end else begin
      case (state)
        S_IDLE: begin
          done <= 1'b0;
          if (start) begin
            no_band <= 1'b0;
            if (cfg_man_band) begin
              code  <= cfg_man_c;
              done  <= 1'b1;
              state <= S_DONE;
            end else begin
              result    <= 6'd0;
              bit_idx   <= 3'd5;
              end_check <= 1'b0;
              code      <= 6'd32;
              settle    <= 8'd0;
              busy      <= 1'b1;
              state     <= S_SETTLE;
            end
          end
        end
        S_SETTLE: begin
          if (freeze)
            settle <= 8'd0;
          else if ({1'b0, settle} + 9'd1 >= {1'b0, cfg_settle})
            state <= S_ALIGN;
          else
            settle <= settle + 8'd1;
        end
        S_ALIGN: begin
          if (freeze) begin
            settle <= 8'd0;
            state  <= S_SETTLE;
          end else if (ref4_rise) begin
            cnt   <= 12'd0;
            edges <= 7'd0;
            state <= S_COUNT;
          end
        end
        S_COUNT: begin
          if (freeze) begin
            settle <= 8'd0;
            state  <= S_SETTLE;
          end else if (ref4_rise && {1'b0, edges} + 8'd1 >= 8'(WIN_REF4)) begin
            last_cnt <= meas;
            settle   <= 8'd0;
            if (end_check) begin                     // code 0 counted: still too fast?
              no_band <= (meas > 12'(TARGET) + {8'd0, cfg_margin});
              code    <= 6'd0;
              busy    <= 1'b0;
              done    <= 1'b1;
              state   <= S_DONE;
            end else if (bit_idx != 3'd0) begin      // next bit
              result  <= kept;
              bit_idx <= bit_idx - 3'd1;
              code    <= kept | next_bit;
              state   <= S_SETTLE;
            end else if (kept == 6'd0) begin         // ended at 0: count code 0 itself
              result    <= kept;
              end_check <= 1'b1;
              code      <= 6'd0;
              state     <= S_SETTLE;
            end else begin                           // ended: 63 was counted as the last trial
              result  <= kept;
              code    <= kept;
              no_band <= (kept == 6'd63) && (meas + {8'd0, cfg_margin} < 12'(TARGET));
              busy    <= 1'b0;
              done    <= 1'b1;
              state   <= S_DONE;
            end
          end else begin
            if (cnt != 12'hfff) cnt <= cnt + 12'd1;
            if (ref4_rise) edges <= edges + 7'd1;
          end
        end
        S_DONE: begin
          busy <= 1'b0;
          if (!start) begin
            done  <= 1'b0;
            state <= S_IDLE;
          end
        end
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
