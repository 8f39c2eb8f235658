// dsm: first-order delta-sigma of the integrator's fraction at the reference
// (clk_fb) rate, and the fine bank's thermometer code.
// Each outcome of UPD has its own sum, from registers: the integrator plus this
// edge's integral step (before loop_filter's hop and clamp, which reach F a cycle
// later, with the DCO's C), the accumulator and the digital proportional; upd_q only
// selects between the two thermometers (R9's half cycle, review U3).
//
//   t[n]     = int_q[n] + s KI + acc[n] + s KP0 2^FRAC_BITS   s = +1 for UPD, -1 else (a step edge)
//   t[n]     = int_d[n] + acc[n]                              no step (load: int_d alone)
//   acc[n+1] = t[n] mod 2^FRAC_BITS                            (load: the preload's fraction)
//   units[n] = clip(floor(t[n] / 2^FRAC_BITS), 0, FINE_UNITS); F[k] = (k < units[n])
//
// freeze (seq: lost reference, self-test) holds the accumulator and F.
// Clock: clk_fb. Reset: rst_fb_n (F to mid: FINE_UNITS/2 units on).

module dsm #(
  parameter int FRAC_BITS  = 10,  // fraction bits of the integrator (1 unit = 2^FRAC_BITS)
  parameter int FINE_UNITS = 32   // thermometer units of the fine bank
) (
  input  logic                 clk_fb,     // loop clock, 125 MHz locked
  input  logic                 rst_fb_n,   // synchronised reset, active low
  input  logic                 upd_q,      // decision, captured on clk_fb's falling edge: selects the lane
  input  logic                 load,       // preload: acc <= load_acc, units from int_ns alone this edge
  input  logic                 freeze,     // hold acc and F (lost reference, self-test park)
  input  logic [FRAC_BITS-1:0] load_acc,   // preload value of the accumulator (the "fraction" register)
  input  logic                 step,       // the integrator takes its step this edge (loop_filter)
  input  logic [15:0]          int_q,      // integrator register, fine units x 2^FRAC_BITS
  input  logic signed [19:0]   ki,         // the step's size (loop_filter's register)
  input  logic [15:0]          int_ns,     // the integrator's next value on an edge with no step
  input  logic [5:0]           kp,         // digital proportional's size (0 outside gear 0), whole fine units
  output logic [FRAC_BITS-1:0] acc_q,      // accumulator state
  output logic [5:0]           units_q,    // fine units on (0..FINE_UNITS)
  output logic [FINE_UNITS-1:0] f          // thermometer to the fine bank, F[k]=1 raises the frequency
);

  // lane u: UPD = u on a step edge; lane 2: no step
  for (genvar u = 0; u < 3; u++) begin : g_lane
    logic signed [19:0]    t;      // the sum whose whole part is the unit count
    logic [5:0]            units;  // clipped unit count
    logic [FINE_UNITS-1:0] f_n;    // its thermometer
    always_comb begin
      // (each one sum of its addends, ordered so that none shares a partial sum)
      if (u == 1)      t = $signed({4'd0, int_q}) + ki + $signed({10'd0, acc_q}) + $signed({4'd0, kp, 10'd0});
      else if (u == 0) t = $signed({10'd0, acc_q}) - ki + $signed({4'd0, int_q}) - $signed({4'd0, kp, 10'd0});
      else             t = $signed({4'd0, int_ns}) + (load ? 20'sd0 : $signed({10'd0, acc_q}));
      units = t[19] ? 6'd0 : ((t[19:FRAC_BITS] > 10'(FINE_UNITS)) ? 6'(FINE_UNITS) : t[FRAC_BITS+5:FRAC_BITS]);
      for (int k = 0; k < FINE_UNITS; k++) f_n[k] = (k < units);
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acc_q   <= '0;
      units_q <= 6'(FINE_UNITS / 2);
      f       <= {{(FINE_UNITS/2){1'b0}}, {(FINE_UNITS/2){1'b1}}};  // mid: half the units on
    end else if (!freeze || load) begin
      acc_q   <= load ? load_acc : (!step ? g_lane[2].t[FRAC_BITS-1:0]
                                  : (upd_q ? g_lane[1].t[FRAC_BITS-1:0] : g_lane[0].t[FRAC_BITS-1:0]));
      units_q <= !step ? g_lane[2].units : (upd_q ? g_lane[1].units : g_lane[0].units);
      f       <= !step ? g_lane[2].f_n   : (upd_q ? g_lane[1].f_n   : g_lane[0].f_n);
    end
  end

endmodule
