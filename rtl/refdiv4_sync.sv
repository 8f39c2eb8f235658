// refdiv4_sync: the reference divided by 4 in the clk_ref domain, and read in
// clk_fb. ref/4 is a square wave of 4 reference cycles (32 ns at 125 MHz): each of
// its levels lasts 16 ns, longer than the slowest clk_fb period (9.7 ns at
// 103 MHz), so clk_fb sees every level and every edge.
// ref4 is taken first on clk_fb's falling edge, then through sync2 (a three-flop
// synchroniser, its first flop with half a cycle to settle). At lock clk_fb's
// rising edge sits on the reference's, and so on ref4's edges, with the
// detector's dither: a rising-edge first flop then took each ref4 edge one
// cycle early or late at random, and the monitor's count over any stretch moved
// by +-1 at each end (a lock flag dropped at slow on the partial count,
// docs/notes/lock-partial-count-slow.md). The falling edge is half a clk_fb
// cycle (3.3 to 4.9 ns) from the locked edge, so at lock every ref4 edge is
// taken on the same clk_fb cycle and the count is exact.
// ref4_rise pulses for one clk_fb cycle at each rising edge of ref/4, 3.5 to 4.5
// clk_fb cycles after it (falling-edge flop, sync2, edge flop, pulse flop): the
// band search and the monitor count clk_fb edges between these pulses, 64 of
// them making 256 reference cycles; off lock each end of such a window moves by
// up to one clk_fb cycle (the synchroniser), so a count carries +-1.
// Clocks: clk_ref, clk_fb (both edges). Resets: rst_ref_n, rst_fb_n (all low).

module refdiv4_sync (
  input  logic clk_ref,    // raw reference, 125 MHz
  input  logic rst_ref_n,  // reset released into clk_ref, active low
  input  logic clk_fb,     // loop clock, 103 to 153 MHz
  input  logic rst_fb_n,   // reset released into clk_fb, active low
  output logic ref4,       // reference / 4, a clk_ref register (31.25 MHz, duty 50 %)
  output logic ref4_s,     // ref4 through sync2, clk_fb domain
  output logic ref4_rise   // one clk_fb cycle for each rising edge of ref4
);

  logic ref2;    // reference / 2, the divider's low bit
  logic ref4_n;  // ref4 taken on clk_fb's falling edge (the synchroniser's first flop)
  logic ref4_d;  // ref4_s one clk_fb cycle later

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      ref2 <= 1'b0;
      ref4 <= 1'b0;
    end else begin
      ref2 <= ~ref2;
      ref4 <= ref4 ^ ref2;
    end
  end

  // half a cycle away from the locked edge (see above)
  always_ff @(negedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) ref4_n <= 1'b0;
    else           ref4_n <= ref4;
  end

  sync2 u_sync_ref4 (.clk_dst(clk_fb), .rst_dst_n(rst_fb_n), .d(ref4_n), .q(ref4_s));

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      ref4_d    <= 1'b0;
      ref4_rise <= 1'b0;
    end else begin
      ref4_d    <= ref4_s;
      ref4_rise <= ref4_s & ~ref4_d;
    end
  end

endmodule
