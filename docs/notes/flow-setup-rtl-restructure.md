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

## Attempt 3 (issue 20 part A, review U3; branch wip-u3c, 2026-12-23)

**What changed.** Attempt 2's RTL merged with main (38a3b1a: T3's refbuf, T4's state
log and model start, U1's notes), then three exact changes (the same function at every
edge: cocotb, 0 failures, 31 tests of clkgen, hop, learn, loop and ride after the
first and all 70 after the third; `pytest tests` 177 passed, 4 xfailed; the
model unchanged, so the lock-time row and the bandwidth do not move):

1. dsm's thermometers straight from each sum's whole part, F[k] = (t >= 0 and whole(t)
   > k), with no clip and decode in series (04b6e79).
2. loop_filter's register kk_q = KI + (KP0 >> level in gear 0) 2^10, taken an edge
   ahead from seq's gear and level and regs' new `cfg_kp0_n`: one addend fewer in each
   of dsm's six sums (81314ed).
3. The learned step's write (the worst endpoints after global routing of 04b6e79):
   the pending hop's parts of the learn as registers on a clock gated by the hop flag,
   so each of the learn's sums is the window's mean and one register
   ([rtl-timing-learn-path](rtl-timing-learn-path.md), 81314ed).

And the flow's core 845.8 x 846.7 um (from 691.2 x 691.7), the floorplan's utilisation
0.42 (main's logic on the old core: 0.478): with it detailed routing finishes ([flow-drt-core-utilisation](flow-drt-core-utilisation.md)).

**The hop decision a cycle ahead (attempt 2's "next") was probed, not built.** With the
lanes' hop flags to dsm and gear_window made registers (a timing probe only, not the
logic's function), the quick check moved from -0.211 to -0.186 ns: in this check the
longest paths are dsm's and the learn's own sums, not the hop decision that selects
between them; a cycle-ahead decision for every outcome of the next edge would have
taken 24 more sign sums (lanes x hops x next lanes x directions), of the order of
3,000 cells more (an estimate, not synthesised).

The quick check here is a script of its own (build/u3c/qt, not committed): ORFS's
synthesis of the RTL with flow/config.mk, OpenROAD's `repair_design` with no placement,
OpenSTA at the slow Liberty, ideal clocks, clk_fb 6.8 ns; its reset-net endpoints
(recovery, and the clock gates' enables that take `!rst_fb_n`) are left out, since the
unplaced repair leaves that net's 800 loads unbuffered. It reads attempt 2's RTL at
-0.211 ns (attempt 2's own script: -0.94).

| | attempt 2 (637f00f, merged: 38a3b1a) | 04b6e79 (1 + core) | 81314ed (1 to 3 + core) |
|---|---|---|---|
| quick check, worst clk_fb endpoint | -0.211 ns, u_dsm.f | -0.189 ns, u_lf.es_dn | +0.25 ns, u_gw.win_mean (es_dn +0.62, f +0.62) |
| after global routing and the flow's repair (flow log, both corners) | -1.528 ns (attempt 2's run) | -1.328 ns, u_lf.es_up | -0.728 ns, u_dsm.f |
| routed setup slow / fast (bench flow by hand, `--threads 2 --no-drc`) | not finished | -0.889 / +2.032 ns | -0.406 / +2.033 ns |
| routed hold slow / fast (same runs) | - | +0.276 / +0.089 ns | +0.311 / +0.102 ns |
| clk_fb endpoints missing setup at slow (routed, SPEF) | - | 121: u_dsm.f -0.89, u_lf.avg_q -0.76, u_lf.int_q -0.74, u_lf.es_dn / es_up -0.69 / -0.66, u_gw.win_mean -0.39, u_lf.c -0.22, u_dsm.acc_q -0.15 | 39: u_dsm.f -0.41, u_lf.avg_q -0.21, u_lf.int_q -0.13 (u_gw.win_mean 0.00, u_lf.es_up / es_dn +0.22 / +0.24) |
| detailed routing | stopped in its second pass, 3,680 violations | clean in 5 passes, 25.9 min | clean in 7 passes (8,622, 3,703, 3,262, 71, 1, 1, 0), and after the antenna repair in 4 (69, 13, 7, 0), 35.8 min beside another worker's flow |
| routed cells (bench flow) | - | 25,219 | 24,931 |
| cells / flops (Yosys, typ, tb/synth.sh) | 15,671 / 2,172 | 15,627 / 2,172 | 15,721 / 2,235 |
| DRC (KLayout decks) | - | not run | not run |
| the logic's power, Yosys netlist, no tree, no SPEF (`benches/logic_power.py` by hand, 128 locked cycles) | 7.495 mW | - | 7.514 mW |
| the same bench on the routed netlist with its SPEF and the flow's SDC | - | 10.947 mW (sequential 6.484, combinational 2.037, clock 2.426) | 11.059 mW (sequential 6.553, combinational 2.030, clock 2.476) |

Runs: the quick checks and the flows by hand on 2026-12-23 in build/u3c (qt/base, qt/a,
qt/c; flow1 on 04b6e79, flow2 on 81314ed); the routed power with
`python3 benches/logic_power.py --netlist 6_final.v --spef 6_final.spef --sdc flow/clkgen.sdc`
in each flow's folder (its netlist matched the RTL at all 664 clk_fb edges of the run).
The routed logic of 81314ed, 11.06 mW, and the analog supply's 7.217 mW make about
18.3 mW against the power row's 24 mW (main's routed logic: 15.756 mW in the clean-clone
CI's loop bench, attempt 2's section above): an estimate from these runs, the loop bench's own
power on this RTL was not run. Bench flow also printed `unsynchronised_crossings = 7` on
04b6e79 and on 81314ed, a path attempt 2 opened ([flow-crossing-window-length](flow-crossing-window-length.md)).

**Why it falls short.** Setup misses at slow by 0.406 ns on 39 clk_fb endpoints (81314ed,
routed); fast, and hold at both corners, are met. What is left is one kind of path, from
the integrator, dsm's accumulator and the hop steps through one lane's sum (the
integrator plus the accumulator plus kk_q, less or plus a hop step: four addends,
20 bits) and its thermometer compare, then the hop's AND-OR, upd_q's select and the
edge kinds' selects into `u_dsm.f`; and its sibling in loop_filter (the lane's sum
and clamp, the hop's select, into `int_q` and, outside gear 2, `avg_q`). The worst
routed path (acc_q[1] to f[9]) has 32 cells. The learn's path, attempt 2's and
04b6e79's worst, now has +0.22 ns. DRC was not run (the routed setup is not met, so
the full sign-off run of bench flow was not started), and the loop bench's own power on
this RTL was not run.

**Next.** Half a nanosecond off the lanes' sums at slow. Candidates, none
tried: dsm's hop lanes from loop_filter's own lane sums in carry-save form (the two
modules now add the same integrator, step and hop step apart); the window's mean and
the thermometers of the rarely taken outcomes (hop, shift) given a cycle of their own
only where the model shows no change; or the flow's timing repair with a setup margin
(SETUP_SLACK_MARGIN), since the repair after global routing of 81314ed stopped at
-0.728 ns and the routed result came out 0.3 ns better. Then DRC and the full sign-off
run of bench flow, and the window length's crossing
([flow-crossing-window-length](flow-crossing-window-length.md)).
