// refdiv4_sync: the reference divided by 4 in clk_ref, and read in clk_fb. Each level
// of ref/4 (16 ns) outlasts the slowest clk_fb period, so clk_fb sees every edge;
// ref4_rise pulses for one clk_fb cycle at each rising edge, 3.5 to 4.5 cycles after it.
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

  // falling edge: half a cycle from the locked edge, so at lock each ref4 edge is taken on one cycle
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
