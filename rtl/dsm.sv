// dsm: first-order delta-sigma of the integrator's fraction at the reference
// (clk_fb) rate, and the fine bank's thermometer code.
// It works on the integrator register (int_q), so the integral reaches F one
// cycle after the integrator (two after UPD's capture; loop_filter delays C to
// the DCO by the same cycle); the digital proportional keeps its one cycle:
// both thermometers, +kp and -kp, are built from registers and upd_q selects.
//
//   acc[n+1], carry[n] = acc[n] + frac(int_q[n])              (FRAC_BITS wide, carry out)
//   units[n]           = clip(int_units(int_q[n]) + carry[n] +- kp[n], 0, FINE_UNITS)
//   F[k]               = (k < units[n])                      F[k] = 1 raises the frequency
//
// At load the preload's integrator and fraction are taken at once (no carry).
// freeze (seq: lost reference, self-test) holds the accumulator and F.
// Clock: clk_fb. Reset: rst_fb_n (F to mid: FINE_UNITS/2 units on).

module dsm #(
  parameter int FRAC_BITS  = 10,  // fraction bits of the integrator (1 unit = 2^FRAC_BITS)
  parameter int FINE_UNITS = 32   // thermometer units of the fine bank
) (
  input  logic                 clk_fb,     // loop clock, 125 MHz locked
  input  logic                 rst_fb_n,   // synchronised reset, active low
  input  logic                 upd_q,      // decision, captured on clk_fb's falling edge: selects the lane
  input  logic                 load,       // preload: acc <= load_acc, units from load_int this edge
  input  logic                 freeze,     // hold acc and F (lost reference, self-test park)
  input  logic [FRAC_BITS-1:0] load_acc,   // preload value of the accumulator (the "fraction" register)
  input  logic [15:0]          load_int,   // preload integrator, fine units x 2^FRAC_BITS
  input  logic [15:0]          int_q,      // integrator register, fine units x 2^FRAC_BITS
  input  logic [5:0]           kp,         // digital proportional's size, whole fine units
  input  logic                 kp_on,      // it acts this edge (else F has no proportional term)
  output logic [FRAC_BITS-1:0] acc_q,      // accumulator state
  output logic [5:0]           units_q,    // fine units on (0..FINE_UNITS)
  output logic [FINE_UNITS-1:0] f          // thermometer to the fine bank, F[k]=1 raises the frequency
);

  logic [FRAC_BITS:0]   acc_sum;  // accumulator plus fraction, with its carry
  logic                 carry;    // DSM output bit of this edge
  logic [15:0]          int_in;   // the integrator this edge's units come from
  logic [6:0]           base;     // integer part + carry, 0..33

  // continuous assignments (not always_comb) for the part selects: Icarus keeps exact sensitivities
  assign int_in  = load ? load_int : int_q;
  assign acc_sum = {1'b0, acc_q} + {1'b0, int_q[FRAC_BITS-1:0]};
  assign carry   = load ? 1'b0 : acc_sum[FRAC_BITS];
  assign base    = 7'(int_in >> FRAC_BITS) + {6'd0, carry};

  // lane u: UPD = u (+kp for 1, -kp for 0), lane 2: no proportional; each clipped and
  // decoded, so that kp_on and upd_q only select
  for (genvar u = 0; u < 3; u++) begin : g_lane
    logic signed [8:0]     raw;    // base +- kp before the clip
    logic [5:0]            units;  // clipped unit count
    logic [FINE_UNITS-1:0] f_n;    // its thermometer
    always_comb begin
      raw   = (u == 2) ? $signed({2'b00, base})
            : (u == 1) ? ($signed({2'b00, base}) + $signed({3'b000, kp}))
                       : ($signed({2'b00, base}) - $signed({3'b000, kp}));
      units = (raw < 0) ? 6'd0 : ((raw > FINE_UNITS) ? 6'(FINE_UNITS) : raw[5:0]);
      for (int k = 0; k < FINE_UNITS; k++) f_n[k] = (k < units);
    end
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acc_q   <= '0;
      units_q <= 6'(FINE_UNITS / 2);
      f       <= {{(FINE_UNITS/2){1'b0}}, {(FINE_UNITS/2){1'b1}}};  // mid: half the units on
    end else if (!freeze || load) begin
      acc_q   <= load ? load_acc : acc_sum[FRAC_BITS-1:0];
      units_q <= !kp_on ? g_lane[2].units : (upd_q ? g_lane[1].units : g_lane[0].units);
      f       <= !kp_on ? g_lane[2].f_n   : (upd_q ? g_lane[1].f_n   : g_lane[0].f_n);
    end
  end

endmodule
