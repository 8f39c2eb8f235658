// dsm: first-order delta-sigma of the integrator's fraction at the reference
// (clk_fb) rate, and the fine bank's thermometer code.
//
//   acc[n+1], carry[n] = acc[n] + frac(int[n])          (FRAC_BITS wide, carry out;
//                                                        one adder with the units)
//   units[n]           = clip(int_units[n] + carry[n] + prop[n], 0, FINE_UNITS)
//   F[k]               = (k < units[n])                  F[k] = 1 raises the DCO frequency
//
// It works on the integrator's next value (int_d) and the proportional term of
// the same edge, so F changes on the same clk_fb rising edge as the integrator:
// the integral and proportional latency is exactly one cycle from UPD's capture (R9).
// The sum int_d + acc + prop x 2^FRAC_BITS (acc none at a load) is loop_filter's
// (dsm_sum_l), summed there beside the integrator's outcomes: its fraction is acc's
// next value, and its bits above are int_units + carry + prop.
// freeze (seq: lost reference, self-test) holds the accumulator and F as they are.
// Timing: loop_filter hands over both lanes (dsm_sum_l[u]: if UPD = u); each
// lane's accumulator, units and F are computed here from rising-edge state, and
// upd_q (the one capture flop, clkgen) picks one at the registers (R9).
// Clock: clk_fb. Reset: rst_fb_n (F to mid: FINE_UNITS/2 units on).

module dsm #(
  parameter int FRAC_BITS  = 10,  // fraction bits of the integrator (1 unit = 2^FRAC_BITS)
  parameter int FINE_UNITS = 32   // thermometer units of the fine bank
) (
  input  logic                 clk_fb,     // loop clock, 125 MHz locked
  input  logic                 rst_fb_n,   // synchronised reset, active low
  input  logic                 load,       // preload: acc <= load_acc this edge
  input  logic                 freeze,     // hold acc and F (lost reference, self-test park)
  input  logic [FRAC_BITS-1:0] load_acc,   // preload value of the accumulator (the "fraction" register)
  input  logic                 upd_q,      // decision, captured on clk_fb's falling edge: picks the lane
  input  logic [1:0][17:0]     dsm_sum_l,  // int_d + acc + prop x 2^FRAC_BITS if UPD = 0 / 1, signed (loop_filter)
  output logic [FRAC_BITS-1:0] acc_q,      // accumulator state
  output logic [5:0]           units_q,    // fine units on (0..FINE_UNITS)
  output logic [FINE_UNITS-1:0] f          // thermometer to the fine bank, F[k]=1 raises the frequency
);

  for (genvar u = 0; u < 2; u++) begin : g_lane
    logic signed [17:0]    total;    // int_d + acc + prop x 2^FRAC_BITS: carry and units in one sum
    logic [FRAC_BITS-1:0]  acc_low;  // accumulator's next value (the sum's fraction)
    logic signed [17:0]    units_raw;// integer part + carry + proportional, before clipping
    logic [5:0]            units_d;  // clipped unit count
    logic [FINE_UNITS-1:0] f_d;      // thermometer of units_d

    // Continuous assignments (not always_comb) for the part selects: Icarus
    // then keeps exact sensitivities. The accumulator's carry is the sum's bit
    // FRAC_BITS, so one sum gives both (a load adds no accumulator: no carry).
    assign total     = $signed(dsm_sum_l[u]);
    assign acc_low   = total[FRAC_BITS-1:0];
    assign units_raw = total >>> FRAC_BITS;
    assign units_d   = (units_raw < 0)          ? 6'd0 :
                       (units_raw > FINE_UNITS) ? 6'(FINE_UNITS) :
                                                  units_raw[5:0];

    // F[k] = (k < units_d), compared before the clip (the same for k < FINE_UNITS)
    always_comb begin
      for (int k = 0; k < FINE_UNITS; k++)
        f_d[k] = (units_raw > k);
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acc_q   <= '0;
      units_q <= 6'(FINE_UNITS / 2);
      f       <= {{(FINE_UNITS/2){1'b0}}, {(FINE_UNITS/2){1'b1}}};  // mid: half the units on
    end else if (!freeze || load) begin
      acc_q   <= load ? load_acc : (upd_q ? g_lane[1].acc_low : g_lane[0].acc_low);
      units_q <= upd_q ? g_lane[1].units_d : g_lane[0].units_d;
      f       <= upd_q ? g_lane[1].f_d     : g_lane[0].f_d;
    end
  end

endmodule
