// clk_gate: the kit's integrated clock gate for a register bank that changes
// only on rare, known cycles (an APB write, a word crossing). gclk carries
// clk's rising edges only on cycles whose en is high before that edge.
// Synthesis takes the kit's cell sg13g2_slgcp_1 (its latch holds en while clk
// is high, so gclk has no glitch; SCE, its test enable, tied off); simulation
// takes the same latch and AND written out.

module clk_gate (
  input  logic clk,   // free-running clock
  input  logic en,    // gclk pulses on the next rising edge of clk (set while clk is low or before)
  output logic gclk   // gated clock
);

`ifdef SYNTHESIS
  sg13g2_slgcp_1 u_icg (.CLK(clk), .GATE(en), .SCE(1'b0), .GCLK(gclk));
`else
  logic en_l;  // en held while clk is high: the cell's latch
  always_latch if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif

endmodule
