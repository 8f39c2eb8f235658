// rph_timeout: releases a re-phase that no reference edge will end. RPH high for
// RPH_TIMEOUT cycles of clk_free, a clock that still runs when the reference and
// clk_fb stop, raises rph_kill, and clkgen gives the chain rph & ~rph_kill; RPH low
// clears it.
// Clock: clk_free. Reset: rst_free_n, en's alone: RPH holds on purpose while en is low.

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
