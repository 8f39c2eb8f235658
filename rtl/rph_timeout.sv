// rph_timeout: releases a re-phase that no reference edge will end (second
// review, case 1). rephase raises RPH on a reference edge and drops it on a
// later one; if the reference is lost in between, RPH stays high and holds the
// divider chain, so clk_fb stands still too and no logic of clk_fb or clk_ref
// can act. This block counts a clock that still runs then (pclk, or a clock
// divided from ck2g, clkgen's choice) while RPH is high:
//   RPH high for RPH_TIMEOUT cycles of clk_free -> rph_kill = 1
//   RPH low (rephase ended it)                  -> rph_kill = 0
// clkgen gives the chain rph & ~rph_kill: the chain runs again, clk_fb with it,
// and the monitor flags the lost reference (64 clk_fb cycles). The longest
// ordinary RPH is 2 + RPH_HOLD + 1 reference cycles (at most 144 ns): the timeout
// must be longer (128 cycles: 1.28 us at 100 MHz).
// rst_free_n must be the en reset released into clk_free: while en is low RPH
// holds the chain on purpose (rephase's reset state), and no timeout may end it.
// Clock: clk_free. Reset: rst_free_n (rph_kill low).

module rph_timeout #(
  parameter int RPH_TIMEOUT = reg_defaults_pkg::RPH_TIMEOUT_RST  // cycles of clk_free RPH may stay high
) (
  input  logic clk_free,    // a clock that runs while the reference and clk_fb stand still
  input  logic rst_free_n,  // en reset released into clk_free, active low
  input  logic rph,         // rephase's RPH (clk_ref register)
  output logic rph_kill     // 1: RPH held too long; release the chain (clk_free register)
);

  logic       rph_s;  // rph in clk_free
  logic [7:0] cnt;    // clk_free cycles RPH has been high

  sync2 u_sync_rph (.clk_dst(clk_free), .rst_dst_n(rst_free_n), .d(rph), .q(rph_s));

  always_ff @(posedge clk_free or negedge rst_free_n) begin
    if (!rst_free_n) begin
      cnt      <= 8'd0;
      rph_kill <= 1'b0;
    end else if (!rph_s) begin
      cnt      <= 8'd0;
      rph_kill <= 1'b0;
    end else if ({1'b0, cnt} + 9'd1 >= 9'(RPH_TIMEOUT)) begin
      rph_kill <= 1'b1;
    end else begin
      cnt      <= cnt + 8'd1;
    end
  end

endmodule
