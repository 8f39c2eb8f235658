# tspc_div2 — TSPC divide-by-2 with re-phase hold (and divchain, the chain around it)

## Purpose

Four stages divide ck2g (the CMOS 2 GHz copy from c2c) by 16 to the 125 MHz feedback
clock. Each stage is a positive-edge true-single-phase-clock flop of 9 devices whose
output node Q is its own D; Q is the stage's output, with no inverter, and the next
stage toggles on its rising edge. One hold device per stage holds the stage in the
state it has anyway at its clock's resting level, so the release moves no node.
`analog/divchain.sp` is the level above that the loop deck includes. It only connects
cells: the synchroniser `retime_sync` and the retiming latch `retime` (both in
`analog/retime.sp`), the four stages, and clk_fb's 30 fF wire load.

Files: `analog/tspc_div2.sp` holds four variants, one per stage (`tspc_div2`,
`tspc_div2_rst`, `tspc_div2_set`, `tspc_div2_seth`). The chain is in
`analog/divchain.sp` and the bench in `benches/divider.py`.

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD, VSS | supply | — | 1.2 V ± 5 % |
| CK | in | ck2g / previous Q | rail-to-rail clock; 1.65 to 2.45 GHz at stage 1; the stage toggles on its rising edge |
| RPHB (`tspc_div2`, `_set`) | in | ck2g (retimed) | hold, active low: 0 = hold, 1 = run; from `retime_sync`'s QB, changes just after a falling ck2g edge |
| RPH (`_rst`, `_seth`) | in | ck2g (retimed) | hold, active high: from `retime_sync`'s HG, which is high in each ck2g low phase while held (the hold node is refreshed every ck2g cycle) |
| Q | out | CK / 2 | rail-to-rail; drives the next stage's CK (stage 2: also the retiming latch's clock; stage 4: the latch's D) |

The fourth port keeps its place in every variant; its polarity is in its name.
`tspc_div2` (stage 1) now takes the hold active low, where the plan's port list names
it RPH.

divchain: `divchain VDD VSS CK2G RPH CLKFB`, unchanged. CK2G is the ck2g copy of c2c,
with about 6 fF of load (stage 1's clock gates and the synchroniser's). RPH comes from
the logic, asynchronous, raised to hold and dropped on a reference rising edge. CLKFB is
clk_fb, which carries 30 fF of wire load inside divchain and is assumed to drive 15 fF
more (the detector's clock input and the logic's clock buffer).

## Sizing and the re-phase scheme

- **Stage 1 speed.** At slow and a 2.45 GHz ck2g, the p-latch has about 100 ps to
  charge X through two PMOS in series: 1.2u each. Y discharges through a stack of three
  (with the hold's cut at its foot), 1.6u each, as fast as the former 2-stack of 1.2u.
  Q's pull-down is a 2-stack of 1.5u.
- **Stages 2 to 4.** Stage 2's Q is stage 3's clock and the retiming latch's clock,
  about 13 fF: 4u PMOS and a 1.5u stack before it, so its rise (two stages: Y falls,
  then Q rises) does not cut the latch's closed window short; its 1.2u pull-down lets Q
  fall a little later, which evens the duty. Stages 3 and 4 run at 0.62 GHz at most, but
  their rise is the ripple delay that must land inside the latch's closed window (R10),
  so they carry 1.2u stacks and 2u / 1.5u PMOS. All lengths are Lmin: the output is
  retimed, so the divider's own jitter does not reach clk_fb beyond stages 1 and 2.
- **Hold states.** The chain is held in Q = 0, 0, 1, 1 (stages 1..4), one device each:
  - stage 1 (ck2g running): a cut at the foot of Y's stack keeps Y precharged, so Q is
    pulled low every cycle;
  - stage 2 (CK resting low): Q would float; HG pulls it low;
  - stage 3 (CK resting low): Q would float; RPHB pulls it high;
  - stage 4 (CK resting high): Y would float; HG pulls it low, and Q = 1 is driven.

  In each, the other nodes are driven by the stage itself at its clock's resting level,
  or refreshed every ck2g cycle (stage 1), so a long hold with ck2g running (a lost
  reference) leaks nothing away, and the release moves no node.
- **Why that state (R2).** Released, stage 1 starts on the first rising ck2g edge after
  the synchronised release (edge 1). Stage 2 then falls on edges 3, 7, 11, 15 and stage 4
  falls after edge 5 and rises after edge 13. The retiming latch opens on stage 2's
  falling edges, so clk_fb falls on edge 7 and rises on edge 15. Its first rising edge
  then lands one reference period after the releasing reference edge, next to the
  following reference edge.
- **Synchroniser.** RPH is sampled on ck2g's falling edge (`retime_sync`). The hold
  reaches stage 1 in the low phase, and the chain starts on the next rising edge. While
  held with ck2g running, stage 2's Q = 0 keeps the retiming latch open and stage 4's
  Q = 1 keeps clk_fb high. Its first rising edge after the release is therefore always
  the designed one. With en low (no ck2g: the DCO is off and c2c rests at its
  threshold) the hold does not reach the chain, and the stages, clocked at mid-rail,
  run by themselves.

Device count: 10 + 10 + 10 + 10 for the four stages, 9 for the synchroniser and 6 for
the retiming latch: 55 MOS in divchain (was 101), plus one capacitor and three 0 V
current-sense sources. What was removed, and why that is safe, is in
docs/notes/divider-slim.md.

## Bench and results

`benches/divider.py --corner C [--front ideal|real]`. It prints `name = number`.

Front "ideal" is an ideal 25 ps-edge ck2g. Front "real" is an ideal differential
sine into div2_ms and c2c (drive = 0.5). The real front is chosen when those cells
exist. Each corner runs six transients, at most 2 at a time, with trap integration
and a maximum step of DCO period / 50 (5 ps at 4 GHz):

- four at DCO 4.0 GHz, with the reference shifted by 0, ¼, ½ and ¾ of a ck2g
  period, so that the synchroniser's wait covers its range;
- one each at 3.3 and 4.9 GHz.

Each run holds the chain from the start and releases it 0.2 ns after a reference
edge (the logic's flop). It then holds again at a time unrelated to any clock, and
releases again. The deck sets `rshunt=1e12` so that the operating point converges
with the real front (docs/notes/divider-op-midrail.md).

Runs of 2026-12-20, real front, run folders `build/runs/divider_<corner>_real` (this
chain). The "before" columns are the 101-device chain's figures from the same bench and
front, as this page gave them before the change (their run folders have since been
overwritten).

| figure | limit | fast | typ | slow | before: fast | before: typ | before: slow |
|---|---|---|---|---|---|---|---|
| div32_ok_3g3 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div32_ok_4g9 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div32_ok_4g0 |  | 1 | 1 | 1 | 1 | 1 | 1 |
| rephase_ns | within ±1 (R2) | -0.283 | 0.207 | 0.271 | 0.231 | 0.385 | 0.498 |
| rephase_min_ns |  | -0.283 | -0.168 | -0.104 | -0.144 | 0.009 | 0.123 |
| rephase_max_ns |  | 0.092 | 0.207 | 0.271 | 0.231 | 0.385 | 0.498 |
| rephase_delay_ns |  | 8.092 | 8.207 | 8.271 | 8.231 | 8.385 | 8.498 |
| rephase_3g3_ns |  | 1.525 | 1.697 | 1.887 | 1.663 | 1.886 | 2.120 |
| rephase_4g9_ns |  | -1.433 | -1.307 | -1.143 | -1.300 | -1.144 | -1.232 |
| release_to_ck2g_rise_min_ps |  | 153.4 | 133.5 | 93.2 | 78.3 | 30.2 | 4.4 |
| retime_margin_pct | 25..75 (R10) | 38.8 | 35.1 | 30.0 | 46.3 | 44.3 | 41.9 |
| retime_margin_min_pct |  | 38.8 | 35.1 | 30.0 | 46.3 | 44.3 | 41.9 |
| retime_margin_max_pct |  | 44.3 | 42.2 | 39.5 | 49.6 | 49.5 | 48.8 |
| retime_after_close_min_ps | > 0 | 109.5 | 147.0 | 199.2 | — | — | — |
| hold_clean | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hold_min_pulse_ns |  | 0.648 | 0.626 | 0.596 | 1.070 | 1.016 | 0.936 |
| tspc_power_mw | ≤ 0.5 (plan) | 0.0927 | 0.0821 | 0.0734 | 0.1087 | 0.0960 | 0.0848 |
| retime_power_mw | ≤ 0.2 (plan) | 0.0177 | 0.0159 | 0.0146 | 0.0231 | 0.0207 | 0.0185 |
| sync_power_mw |  | 0.0000 | 0.0000 | 0.0000 | 0.0354 | 0.0311 | 0.0274 |

Reading the figures:

- **rephase.** `rephase_ns` is measured against the reference edge that clk_fb's first
  edge lands on, one reference period after the releasing edge (`rephase_delay_ns`). Its
  spread, about 0.37 ns, is the synchroniser's wait for a falling ck2g edge. Without the
  output inverters and the clock gate, the chain reaches clk_fb about 0.2 ns sooner than
  before, so the spread now straddles zero.
- **Phase error at the detector.** The detector's REF replica path is meant to carry the
  delay of clk_fb's path (R8); see docs/blocks/retime.md for what that path now is.
- **Off-lock frequencies.** At 3.3 and 4.9 GHz the re-phase lands 1.5 to 1.9 ns late and
  1.1 to 1.4 ns early: the 15 ck2g periods scale with the frequency. Re-phase is used
  only after the band search, within about 1 % of 4 GHz, so these two figures are
  information.
- **release_to_ck2g_rise.** This is the time from the synchronised release (QB rising) to
  the next rising ck2g edge, now at least 93 ps at slow and 4.9 GHz (4.4 ps before): the
  TSPC synchroniser's clock-to-output, 50 to 110 ps (fast to slow), is shorter than the
  static flop's with its clock inverter.
- **retime_margin and retime_after_close.** See docs/blocks/retime.md: D must land while
  the latch is closed; it lands at least 110 ps (fast) to 200 ps (slow) after the
  closing edge and 30 to 44 % of the period before the opening edge. The 25 % bound of R10 is held with 5 points to
  spare at slow and 4.9 GHz, where it was 17 before.
- **hold_min_pulse.** The shortest clk_fb pulse around the hold's start. In the bench, RPH
  rises 0 to 0.4 ns after a falling clk_fb edge; clk_fb returns high once the hold
  reaches stage 4 and stage 2 (0.6 ns later at the least, against 0.9 ns before, when the
  flop waited for a gated ck2g edge). RPH comes from the reference domain, so this pulse
  has no floor in either version; the logic meets it only while it is re-phasing.
- **Power.** Supply power at DCO 4.0 GHz over whole clk_fb periods, from the 0 V sense
  points in divchain. `retime_power_mw` covers the retiming latch and the 45 fF load.
  `sync_power_mw` is the synchroniser's own supply: while the chain runs none of its
  nodes switches (its clock gates are charged from ck2g, i.e. c2c), so it draws only
  leakage; the former static flop and its clock inverter drew 0.03 mW.

Not run: mismatch, extraction, supply noise, and a hold longer than about 20 ns. Every
node is driven or refreshed every ck2g cycle in the hold, so no dynamic node can leak.

Notes: docs/notes/divider-hold-settle.md (the former AOI21), docs/notes/divider-slim.md,
docs/notes/divider-op-midrail.md.
