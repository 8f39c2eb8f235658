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
