// dsm: first-order delta-sigma of the integrator's fraction, and the fine bank's
// thermometer F. Each edge adds the fraction of the integrator's next value to the
// accumulator; its carry, the integer part and the proportional term, clipped to
// 0..FINE_UNITS, set F on the same edge as the integrator moves. freeze holds both.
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
  input  logic [15:0]          int_d,      // integrator's next value, fine units x 2^FRAC_BITS
  input  logic signed [7:0]    prop_d,     // digital proportional term of this edge, whole fine units
  output logic [FRAC_BITS-1:0] acc_q,      // accumulator state
  output logic [5:0]           units_q,    // fine units on (0..FINE_UNITS)
  output logic [FINE_UNITS-1:0] f          // thermometer to the fine bank, F[k]=1 raises the frequency
);

  logic [FRAC_BITS:0]   acc_sum;  // accumulator plus fraction, with its carry
  logic [FRAC_BITS-1:0] acc_low;  // accumulator's next value (sum without its carry)
  logic                 carry;    // DSM output bit of this edge
  logic [15:0]          int_units;// integer part of the integrator, whole fine units
  logic signed [17:0]   units_raw;// integer part + carry + proportional, before clipping
  logic [5:0]           units_d;  // clipped unit count
  logic [FINE_UNITS-1:0] f_d;     // thermometer of units_d

  // continuous assignments (not always_comb) for the part selects: Icarus keeps exact sensitivities
  assign acc_sum   = {1'b0, acc_q} + {1'b0, int_d[FRAC_BITS-1:0]};
  assign acc_low   = acc_sum[FRAC_BITS-1:0];
  assign carry     = load ? 1'b0 : acc_sum[FRAC_BITS];
  assign int_units = int_d >> FRAC_BITS;
  assign units_raw = $signed({2'b00, int_units}) + $signed({17'd0, carry})
                   + $signed({{10{prop_d[7]}}, prop_d});
  assign units_d   = (units_raw < 0)          ? 6'd0 :
                     (units_raw > FINE_UNITS) ? 6'(FINE_UNITS) :
                                                units_raw[5:0];

  always_comb begin
    for (int k = 0; k < FINE_UNITS; k++)
      f_d[k] = (k < units_d);
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acc_q   <= '0;
      units_q <= 6'(FINE_UNITS / 2);
      f       <= {{(FINE_UNITS/2){1'b0}}, {(FINE_UNITS/2){1'b1}}};  // mid: half the units on
    end else if (!freeze || load) begin
      acc_q   <= load ? load_acc : acc_low;
      units_q <= units_d;
      f       <= f_d;
    end
  end

endmodule
