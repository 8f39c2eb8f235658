// watchdog: resets the loop core when clk_fb stops (design review R5).
//
// clk_fb's activity crosses into the reference domain as the top bit of a
// 3-bit counter of clk_fb (a square wave of 8 clk_fb cycles: each level lasts
// 4 cycles, 26 to 39 ns, so sync2 at 125 MHz sees every level). The reference
// domain counts reference cycles since the last change it saw; a change reaches
// it up to 3 reference edges after clk_fb's edge (sync2 and the edge flop), so
//   idle reaches WD_CYCLES - 3 (13) -> wd_rst_n low for WD_PULSE reference cycles,
//                                      wd_tog flips, fb_alive falls, idle restarts
// and the loop core is in reset at most WD_CYCLES (16) reference cycles after
// clk_fb's last edge (at least 10: the last change may be 4 clk_fb cycles old).
// While clk_fb runs, changes come at most 5 to 6 reference cycles apart (103 MHz),
// inside 13 by twice. While RPH is high the divider chain, and clk_fb, stand still on
// purpose: idle is held at 0 then. A clk_fb that stays stopped is reset again
// every WD_CYCLES + WD_PULSE cycles. The watchdog needs the reference: with the
// reference lost too, it stands still (case 1 is rph_timeout's).
// wd_rst_n is a clk_ref register: clkgen ANDs it into the loop core's
// asynchronous reset (before the core's reset synchroniser), never into rst_fb_n
// of this module, whose clk_fb counter must run while the core is held.
// Clocks: clk_ref, clk_fb. Resets: rst_ref_n, rst_fb_n (en, released into each
// domain). Reset: wd_rst_n high, fb_alive low.

module watchdog #(
  parameter int WD_CYCLES = reg_defaults_pkg::WD_CYCLES_RST,  // reference cycles from clk_fb's last edge to the reset, at most
  parameter int WD_PULSE  = reg_defaults_pkg::WD_PULSE_RST    // reference cycles the loop core is held in reset
) (
  input  logic clk_ref,    // raw reference, 125 MHz
  input  logic rst_ref_n,  // en reset released into clk_ref, active low
  input  logic clk_fb,     // loop clock (the one watched)
  input  logic rst_fb_n,   // en reset released into clk_fb (not the watchdog's own reset), active low
  input  logic rph,        // re-phase (clk_ref register): clk_fb stands still on purpose
  output logic wd_rst_n,   // 0: hold the loop core in reset (clk_ref register)
  output logic fb_alive,   // 1: clk_fb activity seen within WD_CYCLES (clock-valid, clk_ref domain)
  output logic wd_tog      // flips at each firing (to the register block's sticky flag)
);

  logic [2:0] act_div;   // clk_fb / 8 (clk_fb domain)
  logic       act_s;     // act_div[2] in clk_ref
  logic       act_d;     // act_s one reference cycle later
  logic [4:0] idle;      // reference cycles since the last change seen
  logic [3:0] pulse;     // reference cycles of reset still to hold

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) act_div <= 3'd0;
    else           act_div <= act_div + 3'd1;
  end

  sync2 u_sync_act (.clk_dst(clk_ref), .rst_dst_n(rst_ref_n), .d(act_div[2]), .q(act_s));

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      act_d    <= 1'b0;
      idle     <= 5'd0;
      pulse    <= 4'd0;
      wd_rst_n <= 1'b1;
      fb_alive <= 1'b0;
      wd_tog   <= 1'b0;
    end else begin
      act_d <= act_s;
      if (pulse != 4'd0) begin                 // firing: hold the core's reset
        pulse    <= pulse - 4'd1;
        wd_rst_n <= (pulse == 4'd1);
        idle     <= 5'd0;
      end else if (act_s != act_d) begin       // clk_fb runs
        idle     <= 5'd0;
        fb_alive <= 1'b1;
      end else if (rph) begin                  // chain held on purpose
        idle     <= 5'd0;
      end else if ({1'b0, idle} + 6'd1 >= 6'(WD_CYCLES - 3)) begin
        idle     <= 5'd0;
        pulse    <= 4'(WD_PULSE);
        wd_rst_n <= 1'b0;
        fb_alive <= 1'b0;
        wd_tog   <= ~wd_tog;
      end else begin
        idle     <= idle + 5'd1;
      end
    end
  end

endmodule
