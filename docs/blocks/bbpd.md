# bbpd: bang-bang phase detector

Source: `analog/bbpd.sp` (subcircuit `bbpd`, 26 MOS devices).
Bench: `benches/bbpd.py` with the deck template `benches/bbpd.sp`: the specification's
detector and retiming bench (the detector with the real divider chain and retiming
latch on FB and the replica path `refbuf` on REF).

## Purpose

Decides once per reference cycle whether the reference edge came before the
feedback edge. A StrongARM sense amplifier whose input pair is driven by REF and FB
themselves is armed while both are low and decides on the first rising edge; an SR
latch holds the decision for the whole cycle. UP = 1 means the reference came first
(the DCO is slow) and raises the frequency. UP drives the DCO's proportional cell
directly; UPD, buffered apart, goes to the logic, which captures it on the falling
edge of clk_fb, 4 ns after the decision (R9).

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| VDD | in | supply | 1.2 V (1.14 to 1.26 V); no static current |
| VSS | in | ground | |
| REF | in | reference, 125 MHz | from `refbuf`, the reference's replica of clk_fb's output stage and load; 7.7 fF pin load at typ (c_ref_pin_ff), the same gates as FB's |
| FB | in | clk_fb, 125 MHz | from the retiming latch; at lock its rising edge fires the decision (a leading reference fires it that lead earlier); 7.8 fF pin load at typ (c_fb_pin_ff) |
| UP | out | clk_fb | decision to the DCO's proportional cell; carries its own 5 fF wire load (removed once drawn) |
| UPD | out | clk_fb | the same decision to the logic; valid from ~0.45 ns after FB rises (slow, t_upd_ps 447 nominal, 465 the largest of 30 samples) until the next decision |

## Sizing argument

- **Balance by symmetry (R8).** The circuit is its own mirror image under
  REF <-> FB: each pin drives one input device (2u NMOS), the top of one precharge
  stack, the bottom of the other (1u PMOS each) and one half of the AP-AN equaliser
  (0.5u PMOS). There is no clock net: the precharge of XP and XN is on only while
  both inputs are low, so no net carries a working load on one side and a dummy on
  the other, and REF and FB see the same load. At zero skew both halves see the same
  waveforms and the amplifier's own timing cancels. With identical drivers on both
  pins (the former bench) the nominal flip skew was 0.000 ps at all three corners.
  With the real drivers, whose edges differ a little in shape, it is 0.3 to 1.0 ps
  at the pins (offset_pin_ps, nominal, below).
- **No overturn, no history.** The latch NMOS sit on the pair's drains, so a late
  input can't pull down the side that has already lost. While one input is high and
  the other low the precharge is off, so an early edge draws no current against it.
  AP and AN are not precharged but equalised (two 0.5u PMOS in the same stack form);
  XP and XN each drive one inverter ahead of the latch, the same load whatever the
  latch holds. Hysteresis: within one step of the search (0.08 ps; means over 30
  samples +0.005, +0.008, -0.003 ps at typ, slow, fast; without the equaliser the
  former bench gave -0.06 ps at typ, -0.18 ps at slow).
- **Speed.** No tail: the first rising edge switches its half of the amplifier on
  directly; regeneration tau ~50 ps at slow near balance. t_resolve_ps 241 at slow
  (nominal) with the real divider chain on FB (246 with the stage-2 stand-in, 221
  with the former stand-in inverters), well inside R9's 0.5 ns.
- **Blind band at the wrap.** The precharge window is 4 ns - |skew|. Below ~0.25 ns
  of it (slow; ~0.15 ns at typ and fast) XP/XN are not restored and the last
  decision is kept, where the old sampling detector followed the sign up to the
  wrap. This only touches acquisition; at lock the skew is a few ps.
- **Mismatch.** The pair's Vt (sigma ~7.6 mV per 2u/0.13u NMOS, ~11 mV between
  them) on the pins' edges (10 mV/ps at typ, 6.9 mV/ps at slow from the retiming
  latch and refbuf) is ~1 to 1.6 ps; over 30 samples offset_pin_ps has a sigma of
  1.06 ps at typ and 1.56 ps at slow. No input buffers add their own. The larger
  part of the static phase error's spread is the two drivers' (below).
- **Power.** ~0.01 mW at typ, against 0.3 mW budgeted.
- **Devices.** 26 MOS and one wire-load capacitor (was 50, of which 20 in two input
  buffers: docs/notes/bbpd-device-budget.md).

## Bench: the detector and retiming bench

`python3 benches/bbpd.py --corner {typ,slow,fast} [--mismatch-seed N]`, or through
signoff, `signoff sim signoff/shrewdclock.toml bbpd --corner CORNER` (cells bbpd,
retime, retime_sync, refbuf, tspc_div2, tspc_div2_rst, tspc_div2_set, tspc_div2_seth;
30 mismatch samples for the row `static_phase_error`, every device in the deck drawn,
the chain and ck2g's inverters included).

- **FB** is clk_fb from the real divider chain, `analog/divchain.sp` instantiated as
  the loop deck does (the re-phase synchroniser, TSPC stages 1 to 4 and the retiming
  latch; RPH at 0, released), with divchain's 30 fF wire and the logic's 3 fF
  clock-buffer input. ck2g, its clock, is an ideal 2.0 GHz square (30 ps edges)
  through the last two inverters of the c2c ck2g copy (N 2u / P 4u each, drive = 0.5),
  so stage 2's Q, the latch's clock CK, falls as in the loop: driven by stage 1's real
  Q, loaded by the latch, stage 3's clock input and its own feedback; the latch's D is
  stage 4's Q. Until 2026-12-22 CK was a stand-in (an ideal 30 ps edge into a copy of
  stage 2's output devices), which fell faster than the real Q and put the nominal
  offset 6 ps from the loop's locked source skew (design review T3,
  docs/notes/bbpd-bench-stage2-stand-in.md).
- **REF** comes from `refbuf` (docs/blocks/refbuf.md) driven by REFIN, a 30 ps-edged
  125 MHz square (the loop deck's reference).
- **UP** carries the DCO's proportional cell (two NAND2 inputs of N 1.5u / P 1.5u) and
  its 5 fF wire, besides the detector's own 5 fF; **UPD** 5 fF (the logic's flop).
- **Skew at the sources:** REFIN's mid-rail crossing minus CK's (stage 2's Q,
  `xchain.q2`) falling mid-rail crossing at the latch's pin: the two nodes between
  which the loop bench takes `src_skew_locked_ps` (benches/loop.py), so the nominal
  `offset_ps` compares with the loop's locked figure. A two-cycle transient first
  estimates CK's edge (d_ck_ps, srcck to CK) and checks that clk_fb rises on it; then
  two binary searches run together, one after UP = 0 and one after UP = 1, each
  transient holding a preset cycle (+-100 ps) and a test cycle per search, from zero
  skew +- 20 ps down to 0.08 ps (nine transients of four reference cycles; a search
  that closes on an end of its interval moves on past it). Each flip is taken against
  CK's edge in its own test cycles (the mean over its last three transients): the
  detector's state moves CK's edge by ~0.1 ps through clk_fb and the latch's clock
  device. A last transient takes the terms, the resolution time and the power in
  cycles 1 ps either side of the flip. Search transients at a 10 ps maximum step, the
  last at 5 ps (docs/notes/bbpd-bench-reference-points.md).
- **Start:** every transient starts from stated node voltages (`.ic` with `uic`): the
  chain as it stands after ck2g's rising edge 8 of its 16 (q1..q4 = 0, 0, 1, 0, each
  stage's X and Y as that state drives them, clk_fb low), three stage-2 cycles before
  edge 15, on which clk_fb rises (the first cycle); REFIN and REF low, the detector
  precharged and its SR latch holding UP = 1, so no latch's balance point is left to
  the solver.

Figures: `offset_ps` (flip skew at the sources, the mean of the two searches: the
static phase error), `flip_after_dn_ps`, `flip_after_up_ps`, `sys_hyst_ps`; the path
term `sys_path_ps` = `d_fb_ps` - `d_ref_ps` (CK to the FB pin against REFIN to the
REF pin, mid-rail to mid-rail); `offset_pin_ps` = `offset_ps` - `sys_path_ps` (the
flip skew at the pins: the detector's own offset against these two edges);
`sys_shape_ps` (REF pin minus FB pin at a quarter of the supply, less the same at
mid-rail: the L4 term, the edges' shape), `slope_ref_mv_ps`, `slope_fb_mv_ps`,
`slope_ck_mv_ps` (CK's 80-20 % fall at the latch's pin, the edge that sets `d_fb_ps`); the
pins' loads `c_ref_pin_ff`, `c_fb_pin_ff` (charge into each pin over its rising edge)
and `sys_load_ff`; `d_ck_ps`; `t_resolve_ps` (FB pin to XP, XN half the supply apart,
1 ps either side of the flip, R9), `t_upd_ps`, `t_upd_far_ps` (at +-100 ps),
`power_mw` (the detector), `refbuf_power_mw`.

## Results

### With refbuf's 2-stack on REF (2026-12-23)

refbuf's input inverter gave way to an NMOS 2-stack in the role of CK's pull-down
(docs/notes/refbuf-matched-delay.md). Nominal runs: `signoff sim
signoff/shrewdclock.toml bbpd --corner C --samples 0` for C = typ, slow, fast (two at
once, each with its own `--out`, about 2 min each); 30 samples: `signoff sim -j 2
signoff/shrewdclock.toml bbpd --corner C --samples 30` for C = slow, typ, fast, one
after the other (24, 27 and 30 min on 2 cores, the loop run below beside them;
each also runs the nominal sample for row `detector_resolution`). Schematic. The row's
values from each run's `spec/table.md`, means and sigmas over the 30 samples from the
samples' logs.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| offset_ps, mean - 3 sigma / mean + 3 sigma (row static_phase_error) | -9.50 / +1.84 | -6.76 / +9.02 | -10.35 / -2.24 | -15 / +15 |
| offset_ps, mean (sigma) of 30 | -3.83 (1.89) | +1.13 (2.63) | -6.29 (1.35) | |
| offset_ps, nominal | -3.321 | +1.612 | -5.930 | |
| the loop's src_skew_locked_ps (slow: the run below) | not run | +0.63 | not run | |
| sys_path_ps, nominal | -4.095 | +0.560 | -6.435 | |
| sys_path_ps, mean (sigma) | -4.36 (1.22) | +0.30 (1.61) | -6.66 (0.91) | |
| offset_pin_ps, nominal; mean (sigma) | +0.774; +0.53 (1.23) | +1.052; +0.84 (1.84) | +0.505; +0.37 (0.83) | |
| sys_hyst_ps, nominal | +0.108 | +0.003 | +0.003 | |
| sys_shape_ps, nominal | 4.695 | 7.185 | 3.995 | |
| sys_load_ff, nominal | -0.019 | +0.006 | -0.159 | |
| d_fb_ps / d_ref_ps, nominal | 88.10 / 92.20 | 127.58 / 127.02 | 62.18 / 68.61 | |
| d_fb_ps / d_ref_ps, sigma of 30 | 1.28 / 1.49 | 1.53 / 1.83 | 1.01 / 1.15 | |
| slope_ck_mv_ps / slope_fb_mv_ps / slope_ref_mv_ps, nominal | 9.72 / 8.78 / 9.89 | 6.31 / 5.96 / 6.76 | 12.82 / 12.82 / 14.72 | |
| c_fb_pin_ff / c_ref_pin_ff, nominal | 7.69 / 7.67 | 7.33 / 7.33 | 8.30 / 8.14 | |
| t_resolve_ps, nominal (largest of 30) | 163.6 (171.8) | 245.9 (262.7) | 108.1 (113.7) | 500 (row detector_resolution) |
| t_upd_ps / t_upd_far_ps, nominal | 294.1 / 238.6 | 437.5 / 330.9 | 202.0 / 170.6 | |
| power_mw / refbuf_power_mw, nominal | 0.0109 / 0.0176 | 0.0098 / 0.0153 | 0.0125 / 0.0199 | |

Reading it: the path term is now +0.6 ps at slow, where the spread is widest, and
-4.1 and -6.4 ps at typ and fast (the trade the stack's width makes: refbuf's note);
row `static_phase_error` is met at every corner, the closest bar 4.65 ps away (fast, -10.35 against -15). The
transistor loop at slow with this refbuf (`signoff sim signoff/shrewdclock.toml loop
--corner slow`, 2026-12-23, 51.6 min on one core beside the sample runs) locked
(lock_cycle 177) with `src_skew_locked_ps` +0.63 ps, 0.98 ps from this bench's nominal
+1.612: within the 1 ps of review T3, by 0.02 ps (that run's figures were printed
before its lock plot failed: the run's PATH lacked the project's venv, so matplotlib
was missing; the Makefile's targets set it). The loop was not run at typ or fast.

### With the real divider chain on FB (2026-12-22)

Runs of `signoff sim signoff/shrewdclock.toml bbpd --corner typ --samples 0`, then
`--corner slow`, then `--corner fast` (one at a time, schematic, nominal models only:
the row `static_phase_error` is not judged in these runs), beside the transistor
loop's locked source skew (the review's figures, T3). The same typ figures came from
`python3 benches/bbpd.py --corner typ` by hand.

| figure, nominal | typ | slow | fast |
|---|---|---|---|
| offset_ps | +5.507 | +14.027 | +1.362 |
| the loop's src_skew_locked_ps | +5.52 | +12.63 | +2.14 |
| offset_ps - the loop's | -0.01 | +1.40 | -0.78 |
| sys_path_ps = d_fb_ps - d_ref_ps | +4.780 | +12.870 | +0.930 |
| offset_pin_ps | +0.727 | +1.157 | +0.432 |
| sys_hyst_ps | +0.026 | +0.010 | -0.060 |
| sys_shape_ps | 5.265 | 7.880 | 4.550 |
| sys_load_ff | -0.017 | +0.007 | -0.167 |
| d_fb_ps / d_ref_ps | 88.09 / 83.31 | 127.58 / 114.70 | 62.19 / 61.26 |
| slope_ck_mv_ps / slope_fb_mv_ps / slope_ref_mv_ps | 9.72 / 8.78 / 10.06 | 6.31 / 5.96 / 6.87 | 12.83 / 12.83 / 15.07 |
| c_fb_pin_ff / c_ref_pin_ff | 7.69 / 7.67 | 7.33 / 7.33 | 8.31 / 8.14 |
| d_ck_ps (srcck to CK, not a term) | 225.51 | 319.56 | 171.62 |
| t_resolve_ps (row detector_resolution, 500) | 154.8 | 240.6 | 105.7 |
| t_upd_ps / t_upd_far_ps | 296.8 / 238.0 | 443.0 / 329.5 | 205.9 / 170.6 |
| power_mw / refbuf_power_mw | 0.0109 / 0.0168 | 0.0098 / 0.0146 | 0.0125 / 0.0190 |
| wall time, one run | 1 min 44 s | 1 min 25 s | 1 min 36 s |

At slow, 30 mismatch samples (`signoff sim -j 2 signoff/shrewdclock.toml bbpd
--corner slow --samples 30`, 23 min on 2 cores, 2026-12-22): row `static_phase_error`
**missed**, mean - 3 sigma / mean + 3 sigma = +6.08 / **+22.06 ps** against +-15 ps
(from the run's `spec/table.md`). Over the 30 samples (the runs' logs), mean (sigma):
offset_ps +14.07 (2.66), range +8.39 to +18.24; sys_path_ps +12.81 (1.91);
offset_pin_ps +1.26 (1.93); sys_hyst_ps +0.002 (0.033); sys_shape_ps 7.82 (0.59);
d_fb_ps 127.50 (1.56), d_ref_ps 114.69 (1.71); t_resolve_ps 240.7 (3.4), largest
248.3 (row `detector_resolution` met).

In the clean-clone CI run of 980171f (2026-12-23; 30 samples and the nominal run at
each corner, from that run's `spec/table.md` and the samples' logs), row
`static_phase_error`, mean - 3 sigma / mean + 3 sigma: typ -0.25 / +11.19 ps (mean +5.47,
sigma 1.91), slow +6.08 / **+22.06 ps** (the same samples as above), fast -2.81 / +5.42
(mean +1.31, sigma 1.37): **missed at slow**. The loop's locked `src_skew_locked_ps` in
the same run: +5.59 / +13.33 / +1.27 ps at typ / slow / fast, within 0.08 / 0.70 / 0.09 ps
of the nominal `offset_ps` (the review's figures above came from the run of 0118e5e).

Reading it: the nominal offset now follows the loop's locked source skew (within
0.01, 1.40 and 0.78 ps). The systematic part is the path term: clk_fb's delay from the
real CK (d_fb_ps) is 6 to 12 ps longer than from the former stand-in, and refbuf,
balanced against the stand-in, is now faster than clk_fb's path by sys_path_ps
(docs/notes/bbpd-bench-stage2-stand-in.md). That term, +12.8 ps at slow, puts the row
over its 15 ps there. refbuf was balanced against the real chain on 2026-12-23 (the
section above).

### Former bench: stage-2 stand-in on the latch's clock (2026-12-20)

Runs of `signoff sim signoff/shrewdclock.toml bbpd --corner typ`, `--corner slow` and
`--corner fast` (`-j 3`), 2026-12-20, schematic: 30 mismatch samples and the nominal
run each. The row's values (mean - 3 sigma, mean + 3 sigma) are from the runs'
`spec/table.md`; the terms' means and sigmas over the 30 samples from the runs' logs.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| offset_ps, mean - 3 sigma / mean + 3 sigma (row static_phase_error) | -8.12 / +6.39 | -7.16 / +11.18 | -8.16 / +3.00 | -15 / +15 |
| offset_ps, mean (sigma) of 30 | -0.87 (2.42) | +2.01 (3.06) | -2.58 (1.86) | |
| offset_ps, nominal | -0.66 | +2.31 | -2.50 | |
| sys_path_ps, mean (sigma) | -1.33 (1.86) | +1.20 (2.25) | -2.90 (1.45) | |
| offset_pin_ps, mean (sigma) | +0.46 (1.06) | +0.81 (1.56) | +0.32 (0.76) | |
| sys_hyst_ps, mean (sigma) | +0.005 (0.020) | +0.008 (0.024) | -0.003 (0.032) | |
| sys_shape_ps, mean (sigma) | 3.34 (0.62) | 4.61 (0.73) | 3.16 (0.47) | |
| sys_load_ff, mean (sigma) | -0.12 (0.07) | -0.11 (0.07) | -0.15 (0.08) | |
| d_fb_ps / d_ref_ps, nominal | 82.01 / 83.26 | 116.01 / 114.69 | 58.44 / 61.27 | |
| slope_fb_mv_ps / slope_ref_mv_ps, nominal | 9.17 / 10.07 | 6.26 / 6.87 | 13.35 / 15.07 | |
| t_resolve_ps, nominal (largest of 30) | 168.0 (173.2) | 245.5 (255.9) | 112.2 (117.2) | 500 (row detector_resolution) |
| t_upd_ps / t_upd_far_ps, nominal | 311.1 / 237.4 | 446.7 / 329.5 | 214.1 / 169.9 | |
| power_mw, nominal | 0.0114 | 0.0103 | 0.0130 | |
| wall time, 31 runs on 3 cores | 12 min 28 s | 11 min 5 s | 10 min 55 s | |

Reading it:

- The static phase error holds +-15 ps at every corner; the worst is +11.2 ps at slow.
- The systematic part (the nominal offset) is -2.5 to +2.3 ps over the corners, almost
  all of it the replica path against clk_fb's (sys_path_ps); the detector's own
  offset at its pins is 0.3 to 1.0 ps nominal (the two edges differ in shape by
  sys_shape_ps, 3 to 5 ps at a quarter of the supply, and the detector barely sees
  it), the hysteresis within one search step and the pins' loads within 0.15 fF.
- The spread is mostly the two drivers' own mismatch (d_fb_ps sigma 1.37, d_ref_ps
  1.28 at typ; both are 2-stacks of 7u PMOS at L = 0.13u, each carrying the kit's
  2 nm of length mismatch), then the detector's (offset_pin_ps).
- Wall times with the machine loaded (load average 7 to 11 on 8 cores); each run
  takes about a minute of one core, so the bench's `minutes` is 10 a run.

The former bench (identical stand-in inverters on both pins, 30 fF each, run of
2026-12-20 on the 26-device detector) gave a nominal offset of 0.000 ps at every
corner, t_resolve_ps 142.7 / 220.5 / 93.7, and 3.79 ps (3 sigma of 30 samples at
typ); it could not see the drivers' term, which is why it was replaced (review L4).

Not run: the transistor loop with refbuf in place, extracted layout.

## Design notes

- `docs/notes/bbpd-bench-stage2-stand-in.md`: the stage-2 stand-in on the latch's
  clock missed 6 ps (typ) to 12 ps (slow) of clk_fb's delay (review T3); the bench
  now runs the real divider chain; CK's edge taken in each flip's own test cycles;
  the detector's noise point moved to the pins' balance.
- `docs/notes/bbpd-bench-reference-points.md`: where the skew is taken from (CK's
  stand-in delay), the sign of the path term, the search's time step.
- `docs/notes/refbuf-matched-delay.md`: refbuf's input inverter replaced by a 2-stack
  like CK's pull-down, so its balance follows the real chain over the corners; the
  widths tried, and why a constant ~10 ps (REFIN's own edge) is left to trade.
- `docs/notes/refbuf-input-inverter.md`: the replica path's former delay balance over
  the corners, against the stand-in.
- `docs/notes/bbpd-device-budget.md`: from 50 devices to 26; what was removed, the
  earlier-decision and blind-band changes, and a rejected 25-device PMOS-input
  version (0.8 to 1.4 ps offset, 0.8 ps hysteresis).
- `docs/notes/bbpd-complement-input.md`: REFT against its own complement, 50 ps
  offset.
- `docs/notes/bbpd-shared-clock-input.md`: REFT against CK itself, 5.8 ps offset.
- `docs/notes/bbpd-decision-history.md`: NAND latch and floating tail node, 2.5 to
  4 ps hysteresis.
- UP rises through one latch node (set pulls LQB down) and falls through two (reset
  pulls LQ down, LQB rises through a 1u PMOS): at slow near balance UPD = 0 comes
  426 ps after FB, UPD = 1 323 ps (final transient of `bbpd_slim_slow`, the former
  bench), and UP
  alike, a duty lean of ~1.3 % to UP, a constant frequency term the integral path
  takes out.
- In the former bench the stand-in drivers' mismatch (1u/2u and 2u/4u inverters)
  moved the flip by 1.4 to 5.3 ps per sample at the sources, several times the
  detector's own. With the real drivers it is still the larger term: sys_path_ps has
  a sigma of 1.86 ps at typ and 2.25 ps at slow, against 1.06 and 1.56 ps for the
  detector's own (offset_pin_ps).
