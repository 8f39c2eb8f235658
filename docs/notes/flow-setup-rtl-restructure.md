# Setup at slow: the RTL restructured for the half cycle, not adopted (power)

**Seen.** Bench flow on main's RTL (run by hand, `python3 benches/flow.py --threads 2
--no-drc`, 2026-12-21, the clock tree of buf_2 of flow/config.mk): setup -5.928 ns at
slow, -0.492 ns at fast; the worst path runs from `upd_q` (UPD taken on clk_fb's falling
edge, R9) through the integrator's sum, the delta-sigma's carry and units, the clip and
the thermometer decode to `u_dsm.f[*]`, 8.9 ns of logic in the 3.4 ns half cycle
(docs/notes/flow-setup-slow-upd.md).

**Attempt 1 (recorded): both outcomes of UPD from rising-edge state.** Eighteen commits,
5f0d1ee to a777483, on branch wip-rtl, kept in main's history by the merge a3188b5,
which keeps main's files (`git diff a3188b5^1 a3188b5^2 -- rtl docs` shows the change;
its notes are rtl-timing-half-cycle.md, rtl-timing-shared-shifter.md,
rtl-timing-unbuffered.md and rtl-timing-margin.md in that tree). loop_filter, dsm,
gear_window, lock_detect and monitor compute each candidate next state for UPD = 0 and
UPD = 1 (and for a hop up, down or none) in the whole cycle from rising-edge registers,
and upd_q, still the one capture flop, only selects at the registers' D inputs; the
learned hop steps, the gains and their negatives, the window length and the window's
sum became registers. The cocotb regression gave 57 tests, 0 failures after each
commit (cycle for cycle the same logic).

| | main (kept) | attempt 1 |
|---|---|---|
| quick timing at slow, no wires (Yosys, OpenSTA, fanout buffered) | -6.00 ns | -0.76 ns |
| routed at slow / fast (bench flow, buf_4 tree, by hand) | -5.705 / -0.399 ns | -1.360 / +2.107 ns |
| hold slow / fast (same runs) | +0.312 / +0.103 ns | +0.320 / +0.104 ns |
| routed cells | 15,813 | 23,932 |
| the logic's power at typ, buf_4 tree (benches/logic_power.py) | 15.68 mW | 18.04 mW |

**Why it fell short.** The setup row still misses (-1.36 ns: the F outputs' final
adders, the learned step's write and the window's clip, rtl-timing-margin.md), and the
duplicated lanes cost 51 % more cells: 18.04 mW of logic, about 16.9 with the buf_2 tree,
and with the analog supply's 7.22 mW the total would be 24.1 to 25.3 mW, over the
binding power row's 24 mW, which main's logic meets (14.58 + 7.22 = 21.8 mW). So main
keeps its RTL and the setup row stays on signoff/pending.

**Next attempt.** Take the power first (gate the clock of the register copies that change
only on a write: 560 flops, about 2.5 mW), then bring attempt 1's restructure back
on top, with fewer duplicated lanes (the thermometer registered from units one cycle later
would need the model's latency to follow).

## Attempt 2 (issue 20 part A, review U3; branch wip-u3, 2026-12-23)

**What changed.** Attempt 1's idea brought onto main's RTL of 112c081, written anew
(main had gained the ride-through, the learning hops and the last learned correction
since): loop_filter, gear_window, dsm, lock_detect and the monitor compute every
register that UPD decides for both decisions from rising-edge registers, and upd_q
only selects at the D inputs (half-cycle path +0.96 ns in the quick check). The
whole-cycle paths were then cut one by one (commits f53be6e, 5c11c11, 637f00f):
KI, the centring flag, the hop steps about C (looked up an edge ahead in the table
after a learn's write, with the centring folded in) and the window length (one-hot)
are registers taken from seq's and regs' values after the edge; each sum is one
carry-save tree and one final adder (no shared partial sums,
[rtl-timing-partial-sums](rtl-timing-partial-sums.md)); selects between sums are AND-OR
([rtl-timing-opt-share](rtl-timing-opt-share.md)); the window's mean is one sum of
registers (wacc = sum + dsh 2^k) with its clip beside its shift; the learned step is
written past the lanes. dsm has a sum for each outcome of UPD and of the hop, so F
keeps main's cycle (the integral a cycle later made the model's grid slip,
[rtl-integral-latency-slips](rtl-integral-latency-slips.md)): the model changed in
one line (F from the integrator before its clamp) and gives the same 255 grid rows as
main's at the three corners, noise-free (lock cycle, peak-to-peak, longest run): the
lock-time row and the bandwidth do not move. Power: regs' configuration words and the
table's and the status snapshot's word registers sit on the kit's clock gate
(rtl/clk_gate.sv, sg13g2_slgcp_1; five gates).

| | main (112c081) | attempt 2 (637f00f) |
|---|---|---|
| quick timing at slow, no wires (Yosys with ORFS's Kogge-Stone adders, OpenROAD's `repair_design`, clk_fb 6.8 ns; scripts in build/qt, not committed) | -9.01 ns (UPD's half cycle) | -0.94 ns (whole cycle; half cycle +0.96) |
| flow at slow / fast after global routing and its timing repair (OpenSTA on 5_1_grt.odb, `estimate_parasitics -global_routing`, by hand; `python3 benches/flow.py --threads 3 --no-drc` on 637f00f) | - | -1.765 / +1.740 ns |
| the same run's flow log after that repair (both corners) | - | -1.528 ns, u_dsm.f[19] |
| routed at slow / fast (bench flow) | -6.553 / -0.739 ns (clean-clone CI run of 980171f) | not finished: detailed routing stopped by hand at 06:18 in its second optimisation pass (3,680 violations at 80 %, 5,009 after the first, 7,343 during it); 43 % more cells on the same die at 0.55 placement density route much slower than main's |
| hold slow / fast | - | +0.287 / +0.082 ns (after global routing, as above) |
| cells / flops (Yosys, typ, tb/synth.sh) | 10,993 / 2,108 | 15,671 / 2,172 (+43 % cells) |
| the logic's power, Yosys netlist, no tree, no SPEF (`benches/logic_power.py` by hand, its by-hand DCO and preload, 128 locked cycles) | 11.566 mW (sequential 11.160) | 7.495 mW (sequential 6.645, combinational 0.836) |
| the same bench on the placed netlist with its clock tree after global routing, the flow's SDC, no SPEF | - | 9.575 mW (sequential 6.494, combinational 1.444, clock 1.637) |

The routed figure of the clean-clone CI (loop bench, its probe's DCO and preload, with
SPEF) was 15.756 mW on main. On the same bench and netlist kind the clock gating and
the lanes together take 4.07 mW off main's logic (11.566 -> 7.495 mW on the Yosys
netlist): the gated banks' flops no longer take their clock energy each cycle, and the
lanes add 0.43 mW of combinational power. Not run: the loop bench's own power on this
RTL, and the routed netlist with its SPEF (the SPEF added about 1 mW in main's runs,
docs/notes/power-logic.md); so about 10.5 mW routed, 17.7 mW with the analog supply's
7.217 mW, an estimate from these runs, not a measurement.

A calibration of the quick check: f53be6e gave -0.81 ns quick and -1.75 ns after
global routing and its repair (bench flow by hand, stopped in detailed routing); the
quick check reads about 1 ns better than the placed and routed design.

**Why it falls short.** The half cycle is met; what misses at slow are whole-cycle
paths of about 7.5 ns: from the integrator register through the lane's hop decision
(its sum and threshold test) to the select of dsm's six thermometers (u_dsm.f) and of
gear_window's mean. **Next.** Take the hop decision a cycle ahead (the thresholds
against int_q +- 2 KI as registers), so the selects start at registers; or the window's
mean and the learned step in a cycle of their own, which the model must follow (a
first try of the mean failed the learned step's accuracy,
[rtl-timing-mean-late](rtl-timing-mean-late.md)).

**State (2026-12-23).** Attempt 2 is not adopted: main keeps its RTL, since the routed
flow did not finish and neither the flow's DRC nor the loop bench's routed power was
measured on it. Its commits (f53be6e to e4ebdbc) are in main's history by the merge of
branch wip-u3 with main's files kept (`git diff <merge>^1 <merge>^2 -- rtl` shows the
change); the notes above and beside this one (rtl-timing-*, rtl-integral-latency-slips,
rtl-clock-gate-sim-reset, rtl-bench-harness-tie) describe that tree, not main's.
