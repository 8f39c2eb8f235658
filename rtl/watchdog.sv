// watchdog: resets the loop core when clk_fb stops. A clk_fb / 8 square wave crosses
// into clk_ref through sync2, and WD_CYCLES reference cycles without a change (none
// counted while RPH holds the chain) pull wd_rst_n low for WD_PULSE cycles. wd_rst_n
// goes into the core's asynchronous reset, never into this block's rst_fb_n, whose
// counter must run while the core is held.
// Clocks: clk_ref, clk_fb. Resets: rst_ref_n, rst_fb_n (en alone; wd_rst_n high).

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
