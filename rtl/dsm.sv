// dsm: the first-order delta-sigma of the integrator's fraction at the reference
// rate, and the fine bank's thermometer F. Each outcome of UPD and of the hop has its
// own sum of registers (integrator, the integral and proportional step in one register,
// hop step, accumulator), so the decisions only select a thermometer, taken from each
// sum's whole part without a clip in series (review U3); F follows the
// integrator after its hop and before its clamp, and freeze holds it.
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
  input  logic                 step,       // the integrator takes its step this edge, unless it shifts (loop_filter)
  input  logic                 shift,      // seq: a gear step this edge, the integrator takes win_mean
  input  logic [15:0]          win_mean,   // the window's mean (gear_window's register)
  input  logic [15:0]          int_q,      // integrator register, fine units x 2^FRAC_BITS
  input  logic signed [19:0]   kk,         // the step's size plus the digital proportional's, x 2^FRAC_BITS (loop_filter's register)
  input  logic [15:0]          int_ns,     // the integrator's next value on an edge with no step or shift
  input  logic [1:0]           hop_up_l,   // loop_filter, per lane (bit u: UPD = u): a hop up this edge
  input  logic [1:0]           hop_dn_l,   // per lane: a hop down this edge
  input  logic signed [19:0]   step_up,    // a hop up moves the integrator by -step_up
  input  logic signed [19:0]   step_dn,    // a hop down by +step_dn
  output logic [FRAC_BITS-1:0] acc_q,      // accumulator state
  output logic [5:0]           units_q,    // fine units on (0..FINE_UNITS)
  output logic [FINE_UNITS-1:0] f          // thermometer to the fine bank, F[k]=1 raises the frequency
);

  // lane (u, h): UPD = u on a step edge, the hop h (0 none, 1 up: -step_up, 2 down:
  // +step_dn); lane g_ns: no step
  for (genvar u = 0; u < 2; u++) begin : g_lane
    for (genvar h = 0; h < 3; h++) begin : g_hop
      logic signed [19:0]    t;      // the sum whose whole part is the unit count
      logic [5:0]            units;  // clipped unit count
      logic [FINE_UNITS-1:0] f_n;    // its thermometer
      always_comb begin
        // (each one sum of its addends, ordered so that none shares a partial sum)
        if (u == 1) begin
          if (h == 1)      t = $signed({10'd0, acc_q}) - step_up + $signed({4'd0, int_q}) + kk;
          else if (h == 2) t = step_dn + $signed({10'd0, acc_q}) + kk + $signed({4'd0, int_q});
          else             t = $signed({4'd0, int_q}) + kk + $signed({10'd0, acc_q});
        end else begin
          if (h == 1)      t = $signed({4'd0, int_q}) - step_up - kk + $signed({10'd0, acc_q});
          else if (h == 2) t = step_dn - kk + $signed({4'd0, int_q}) + $signed({10'd0, acc_q});
          else             t = $signed({10'd0, acc_q}) - kk + $signed({4'd0, int_q});
        end
        units = t[19] ? 6'd0 : ((t[19:FRAC_BITS] > 10'(FINE_UNITS)) ? 6'(FINE_UNITS) : t[FRAC_BITS+5:FRAC_BITS]);
        // the thermometer from the sum's whole part itself, not from the clipped count:
        // F[k] = (k < units) <=> t >= 0 and whole(t) > k (no clip and decode in series)
        for (int k = 0; k < FINE_UNITS; k++) f_n[k] = !t[19] && (t[18:FRAC_BITS] > 9'(k));
      end
    end
    // this lane's hop selects, as AND-OR (a mux would let synthesis share the sums)
    logic                  hu, hd;   // this lane's hop up / down
    logic [FRAC_BITS-1:0]  acc_n;
    logic [5:0]            units_n;
    logic [FINE_UNITS-1:0] f_n;
    assign hu = hop_up_l[u];
    assign hd = hop_dn_l[u];
    assign acc_n   = ({FRAC_BITS{hu}} & g_hop[1].t[FRAC_BITS-1:0]) | ({FRAC_BITS{hd}} & g_hop[2].t[FRAC_BITS-1:0])
                   | ({FRAC_BITS{!hu && !hd}} & g_hop[0].t[FRAC_BITS-1:0]);
    assign units_n = ({6{hu}} & g_hop[1].units) | ({6{hd}} & g_hop[2].units) | ({6{!hu && !hd}} & g_hop[0].units);
    assign f_n     = ({FINE_UNITS{hu}} & g_hop[1].f_n) | ({FINE_UNITS{hd}} & g_hop[2].f_n)
                   | ({FINE_UNITS{!hu && !hd}} & g_hop[0].f_n);
  end
  // no step: the integrator's next value and the accumulator (load: the preload alone);
  // a shift: the window's mean, a sum of its own so that the shift only selects, last
  logic signed [19:0]    t_ns, t_sh;
  logic [5:0]            units_ns, units_sh;
  logic [FINE_UNITS-1:0] f_ns, f_sh;
  always_comb begin
    t_ns     = $signed({4'd0, int_ns}) + (load ? 20'sd0 : $signed({10'd0, acc_q}));
    units_ns = t_ns[19] ? 6'd0 : ((t_ns[19:FRAC_BITS] > 10'(FINE_UNITS)) ? 6'(FINE_UNITS) : t_ns[FRAC_BITS+5:FRAC_BITS]);
    for (int k = 0; k < FINE_UNITS; k++) f_ns[k] = !t_ns[19] && (t_ns[18:FRAC_BITS] > 9'(k));
    t_sh     = $signed({10'd0, acc_q}) + $signed({4'd0, win_mean});
    units_sh = (t_sh[19:FRAC_BITS] > 10'(FINE_UNITS)) ? 6'(FINE_UNITS) : t_sh[FRAC_BITS+5:FRAC_BITS];
    for (int k = 0; k < FINE_UNITS; k++) f_sh[k] = (t_sh[18:FRAC_BITS] > 9'(k));  // (t_sh >= 0)
  end

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      acc_q   <= '0;
      units_q <= 6'(FINE_UNITS / 2);
      f       <= {{(FINE_UNITS/2){1'b0}}, {(FINE_UNITS/2){1'b1}}};  // mid: half the units on
    end else if (!freeze || load) begin
      acc_q   <= load ? load_acc : (shift ? t_sh[FRAC_BITS-1:0]
                                  : (!step ? t_ns[FRAC_BITS-1:0] : (upd_q ? g_lane[1].acc_n : g_lane[0].acc_n)));
      units_q <= (shift && !load) ? units_sh : (!step ? units_ns : (upd_q ? g_lane[1].units_n : g_lane[0].units_n));
      f       <= (shift && !load) ? f_sh     : (!step ? f_ns     : (upd_q ? g_lane[1].f_n     : g_lane[0].f_n));
    end
  end

endmodule
