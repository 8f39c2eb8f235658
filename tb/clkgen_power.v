// clkgen_power: clkgen (its gate-level netlist, or the RTL) with the switching-activity
// dump of benches/logic_power.py's locked window. Every port passes straight through,
// so the cocotb environment of the logic's tests (tb/models.py, ClkgenEnv) drives it
// as it drives clkgen. The dump is the only addition:
//   dump_on  the test raises it at the window's start: $dumpvars of u_clkgen only,
//            every net and cell pin below it, into the file of plusarg +vcd=FILE
// The window's end is the simulation's end (Icarus writes the last time stamp there);
// benches/logic_power.py checks both ends of the file against the window.
`timescale 1ps/1ps

module clkgen_power (
  input  wire        clk_fb,     // divided DCO clock, 125 MHz
  input  wire        clk_ref,    // reference, 125 MHz
  input  wire        rst_n,      // en, active low
  input  wire        upd,        // detector decision
  input  wire        pclk,       // APB clock
  input  wire        rst_p_n,    // PRESETn
  input  wire        psel,       // APB select
  input  wire        penable,    // APB enable
  input  wire        pwrite,     // APB write
  input  wire [11:0] paddr,      // APB address
  input  wire [31:0] pwdata,     // APB write data
  output wire [31:0] prdata,     // APB read data
  output wire        pready,     // APB ready
  output wire        pslverr,    // APB error
  output wire [5:0]  c,          // coarse code
  output wire [31:0] f,          // fine thermometer
  output wire        acq,        // proportional cell, acquisition half
  output wire        trk,        // proportional cell, tracking half
  output wire        rph,        // re-phase of the divider chain
  output wire        spine_en,   // spine gate enable
  output wire        lock,       // lock flag
  output wire        clk_valid,  // fabric clock valid
  output wire [1:0]  gear,       // 0 pull-in, 1 acquisition, 2 tracking, 3 park
  output wire        ref_lost    // the reference is lost
);

  clkgen u_clkgen (
    .clk_fb(clk_fb), .clk_ref(clk_ref), .rst_n(rst_n), .upd(upd),
    .pclk(pclk), .rst_p_n(rst_p_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .c(c), .f(f), .acq(acq), .trk(trk), .rph(rph), .spine_en(spine_en),
    .lock(lock), .clk_valid(clk_valid), .gear(gear), .ref_lost(ref_lost)
  );

  reg         dump_on = 1'b0;    // raised by the test at the window's start
  reg [8*512-1:0] vcd_file;      // from +vcd=FILE

  always @(posedge dump_on) begin
    if (!$value$plusargs("vcd=%s", vcd_file)) begin
      $display("clkgen_power: no +vcd=FILE plusarg");
      $finish;
    end
    $dumpfile(vcd_file);
    $dumpvars(0, u_clkgen);
  end

endmodule
