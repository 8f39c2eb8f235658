// rephase: the re-phase pulse RPH of the TSPC divider chain, in the reference domain.
// On seq's rph_req (through sync2) RPH rises on a reference edge, holds the chain, and
// clk_fb with it, for RPH_HOLD reference cycles, and drops on a reference edge with
// rph_done, which stays high until the request falls. Reset raises RPH (it holds the
// chain only while ck2g runs: with en low the DCO is off and the chain is not held); the
// power-on hold uses the default, as cfg_rph_hold is a clk_fb register not yet running.
// Clock: clk_ref. Reset: rst_ref_n (RPH high, holding).

module rephase (
  input  logic       clk_ref,       // raw reference, 125 MHz
  input  logic       rst_ref_n,     // reset synchronised to clk_ref, active low
  input  logic       rph_req,       // request from seq, clk_fb domain
  input  logic [3:0] cfg_rph_hold,  // reference cycles RPH is held (default 2)
  output logic       rph,           // re-phase: holds the divider chain while high
  output logic       rph_done       // RPH has dropped; to seq through sync2
);

  typedef enum logic [1:0] {
    S_IDLE = 2'd0,  // waiting for a request
    S_HOLD = 2'd1,  // RPH high, counting reference cycles
    S_DONE = 2'd2   // RPH dropped, done high until the request falls
  } state_t;

  state_t     state;
  logic       req_s;   // rph_req synchronised into clk_ref
  logic [3:0] cnt;     // reference cycles RPH has been high
  logic       por;     // the power-on re-phase (the hold after reset)
  logic [3:0] hold;    // cycles this hold lasts

  sync2 u_sync_req (
    .clk_dst   (clk_ref),
    .rst_dst_n (rst_ref_n),
    .d         (rph_req),
    .q         (req_s)
  );

  assign hold = por ? reg_defaults_pkg::RPH_HOLD_RST : cfg_rph_hold;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state    <= S_HOLD;
      cnt      <= 4'd0;
      rph      <= 1'b1;
      rph_done <= 1'b0;
      por      <= 1'b1;
    end else begin
      case (state)
        S_IDLE: begin
          rph_done <= 1'b0;
          if (req_s) begin
            rph   <= 1'b1;
            cnt   <= 4'd0;
            state <= S_HOLD;
          end
        end
        S_HOLD: begin
          if ({1'b0, cnt} + 5'd1 >= {1'b0, hold}) begin
            rph      <= 1'b0;
            rph_done <= 1'b1;
            por      <= 1'b0;
            state    <= S_DONE;
          end else begin
            cnt <= cnt + 4'd1;
          end
        end
        S_DONE: begin
          if (!req_s) begin
            rph_done <= 1'b0;
            state    <= S_IDLE;
          end
        end
        default: begin
          rph      <= 1'b0;
          rph_done <= 1'b0;
          state    <= S_IDLE;
        end
      endcase
    end
  end

endmodule
