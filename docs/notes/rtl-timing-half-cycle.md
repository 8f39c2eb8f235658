# Logic timing: UPD's half-cycle path

**Failure.** Quick timing of 0118e5e at clk_fb = 6.8 ns (slow Liberty, no wires, fanout
buffered; docs/blocks/logic.md, Timing, run 2026-12-21): setup -8.20 ns from upd_q,
the one flop that captures UPD on clk_fb's falling edge (R9), to the integrator's,
the DSM's and the fine code's registers. An earlier flow run of this RTL at 6.25 ns,
of which only the record is left, gave -8.29 ns on the same path.

**Cause.** upd_q has half a cycle (3.4 ns) to the next rising edge, and loop_filter
(the integral step's sign, the sum, the hop decision, the clamp), dsm (its adder and
the thermometer), gear_window, lock_detect and the monitor all used it at the head
of their add and compare chains.

**Fix** (5f0d1ee). Every value that UPD decides is computed twice, in two lanes
(`g_lane[0]`: UPD = 0, `g_lane[1]`: UPD = 1), from rising-edge state alone, and upd_q
only picks a lane at the registers' D inputs; loop_filter hands its results to dsm
and gear_window as lane pairs, which pick their own lanes the same way. There is
still one capture flop, and the flow buffers its fanout (about 300 D-input muxes).
Half-cycle path: -8.20 -> +1.72 ns; the worst whole-cycle path was then -6.23 ns.

**Keep.** A mux at the end is only a mux if synthesis leaves it there: a shared
resource between the lanes' candidates puts the decision back in front
([rtl-timing-shared-shifter](rtl-timing-shared-shifter.md)).
