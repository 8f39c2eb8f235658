# The learned hop step: a step per code pair (R3, second review case 2)

**Failure.** When the fine bank overflows in tracking, the coarse code hops by one and
the integrator moves by HOP_STEP (12288: 12.0 fine units). The coarse steps really
spread 10 to 16 MHz over codes and corners against a fine unit of 1.06 to 1.19 MHz, so
the hop misses by up to +-30 % of HOP_STEP, 3.6 units (4 MHz). Gear 1, where a hop in
tracking settled, has only the 400 kHz analog proportional step and KI1 = 1/16 unit a
cycle: it needs about 60 cycles to move 3.6 units while the phase runs away, it does
not alternate within G1_MAX (64), and gear 2 then inherits the error, runs past
RUN_MAX and drops the lock (a false flag and a re-acquisition).

On the model before this change (the ramp of `python3 model/design.py`, below, run on
commit 9247f56's model/loop.py with only its drift input added; noise-free), the ramp's
three hops across the pair (32, 33), times the lock fell, the longest run after the
first lock and the largest phase error after it:

| coarse step | typ | slow | fast |
|---|---|---|---|
| HOP_STEP -30 % | lock fell 3 times, run 171, phase to 212 ps | 3 times, 171, 202 ps | 3 times, 171, 230 ps |
| HOP_STEP | held, run 27, 3 ps | held, 24, 2 ps | held, 29, 3 ps |
| HOP_STEP +30 % | lock fell 3 times, run 168, 224 ps | 3 times, 168, 215 ps | 3 times, 169, 249 ps |
| the corner's step | held, run 29, 2 ps | held, 26, 11 ps | lock fell 3 times, run 121, 49 ps (10.53 units: 12 % short) |

**What is learned, when.** A hop in gear 2 across the pair (c, c+1) keeps the pair, its
direction and the integrator before it (the tracking loop's frequency). The hop settles
with the lock flag held and the run monitor blanked; at the shift from that settling's
gear 1 back to gear 2 the gear window's mean (what the integrator carries across) is
where the hop should have put the integrator, so the pair's step is S = I_before -
I_mean (up) or I_mean - I_before (down). It is kept as a 7-bit signed correction in
1/8 fine unit against HOP_STEP (-8.0 to +7.875 units) and used at the next hop across
that pair, up or down; every later hop across it learns again. Any other hop (in
acquisition, or a second hop during a settling) drops the pending one: in acquisition the
integrator before a hop is not the loop's frequency.

**The settling.** Gear 1 alone can't take the first hop's error (above). A hop whose
pair is not learned settles from gear 0's levels (seq's HOP0: KP0 8, 4, 2, 1 units, no
fine centring, gear 0's shift rule and time-out), then gear 1 (HOP), then gear 2; a hop
whose pair is learned settles in gear 1 alone (HOP), as before. Both hold the lock flag
and blank the run monitor (seq's ld_hold), and both count the hop.

**Cost.** A table of the 4 most recent pairs (valid, pair code, correction: 14 flops
each), a 2-bit pointer to the oldest entry, the pending hop (valid, pair, direction,
20-bit integrator: 28 flops) and the hop's origin flag: 87 flops. A table of all 63
pairs would cost 441 flops of corrections; a temperature drift crosses one or two pairs
at a time. `tb/synth.sh` (clkgen, typical Liberty): 9633 cells and 2003 flops against
8642 and 1918 before, no latch.

**Result** (`python3 model/design.py`, 2026-12-20, noise-free; `tests/test_model_hop.py`
holds it, with each corner's measured DCO steps): the ramp locks at C = 32 with the
integrator at 20 units, drifts the DCO 1 kHz a cycle until the fine range overflows
(hop up), back until it overflows below (hop down across the same pair), and up again.
Error of the step used at each hop against the DCO's, in fine units (the first hop's
largest phase error in the 400 cycles after it in brackets):

| coarse step | typ | slow | fast |
|---|---|---|---|
| HOP_STEP -30 % (8.40) | +3.600 (44 ps), -0.025, -0.025 | +3.600 (42 ps), -0.025, -0.025 | +3.600 (47 ps), -0.025, -0.025 |
| HOP_STEP (12.00) | 0 (41 ps), -0.125, 0 | 0 (39 ps), 0, -0.125 | 0 (43 ps), -0.125, 0 |
| HOP_STEP +30 % (15.60) | -3.600 (42 ps), +0.025, +0.025 | -3.600 (41 ps), +0.025, +0.025 | -3.600 (47 ps), +0.025, +0.025 |
| the corner's step (11.84 / 12.76 / 10.53) | +0.162 (40 ps), -0.088, +0.037 | -0.765 (34 ps), -0.015, -0.015 | +1.472 (36 ps), -0.028, -0.028 |

In every case the lock flag holds from the first lock to the end, no slip, the longest
run after the lock is 23 to 28 (RUN_MAX and MON_RUN_MAX 96), the phase error after a
learned pair's hop stays within 1 to 3 ps, and the three hops are counted. With 1.5 ps
rms detector jitter (the same ramp, seed 1) the same holds (runs 19 to 27, learned steps
within 0.15 unit). A learned step is off by up to 1/8 unit here (the gear-1 window's
mean), 0.225 in tb/test_hop.py's faster ramp; the tests hold it to 1/4 unit (275 kHz,
below gear 1's 400 kHz proportional step). The grid of starts (tests/test_model_grid.py)
is unchanged: it has no hop in tracking.

**The price.** The first hop across a pair, even an exact one, settles through gear 0's
levels: its phase wanders up to 47 ps for about 100 cycles with the lock flag held.
A learned pair's hop wanders 2 to 4 ps.

**Not solved: hops in acquisition.** The grid's starts with the corner's coarse step
30 % off broke at 1 start at typ (-8 MHz, +1 ns, +30 %) and 3 at slow (-32, -28 and
+32 MHz, +1 ns, +30 %): gear 0's centring hops move by HOP_STEP and nothing has been
learned yet. The gear window's move below removed the typ start and slow's -28 MHz one;
slow's -32 and +32 MHz starts still break (no lock within 600 cycles, 208 and 515 cycle
slips: gear 0 hops to and fro across the pair) and tests/test_model_hop.py lists them
as expected misses (strict).

**The gear window across a hop (R3).** rtl/gear_window.sv summed the integrator over
its window (8 cycles in gear 0, 16 in gear 1) to hand its mean to the next gear, and a
hop inside the window moved the integrator by a whole coarse step between two samples:
the mean then averaged two codes and was off by up to a step (12 units, 13 MHz) times
the share of samples before the hop. Gear 0's centring hops fall inside its windows
often (the cocotb case below: 6 of the first 110 cycles). Now, at a hop, the samples
summed so far, that edge's included, move into the new code: the sum changes by the
step the hop used (-S up, +S down) times the samples so far, in model/loop.py as
written. The logic does the same without a multiplier: it sums each sample less the
shifts of the window's earlier hops and adds the window's whole shift to the mean at
its end, which is the same number (loop_filter's new hop_shift output gives the step);
the mean is clipped to 0..32 units in both. `python3 model/design.py`, before and after
(noise-free grid of 85 starts a corner; R3 starts with the step 30 % off): typ R3
starts breaking a limit 1 -> 0; slow 3 -> 2; fast 0 -> 0; slow's worst lock 529 -> 431
cycles (1.5 ps jitter: 513 -> 487); every other figure the same (typ and fast worst
lock 457 and 261, medians 189 / 205 / 189, slips 0, pp after lock 4.28 / 3.66 / 4.90
ps; the ramps' learned steps unchanged, as their hops settle in windows that start
after the hop). tb/test_hop.py's test_gear_window_across_hop_against_model runs the
typ -8 MHz start (+1 ns, step +30 %) on the logic beside the model: 6 hops inside a
window with samples in it, every closed window's mean (20) and C, F, integrator, gear
and lock at each of 800 edges equal, lock at edge 213. The model bench's refit
(`benches/model.py --refit` on build/runs/helper-figures/measured_typ_signoff.json, its
cocotb figures on the whole logic), before and after this change and the lock rule of
docs/notes/lock-false-no-band.md: lock_time_us 15.503 -> 15.343 (its worst case, f0 +0
MHz and residue +1 ns, 15.503 -> 15.055: faster, so the window's move, not the lock
rule), relock_us 2.288 -> 1.904 (residue +1 ns, the kept C 33 hopped to 34 in gear 0),
ref_loss_flag_us 0.544, freq_step_flag_us 1.832 and dj_pp_ps 64.903 unchanged. Cost
(tb/synth.sh, typical Liberty): gear_window 477 -> 848 cells, 65 -> 89 flops (a 20 x 6
bit multiplier instead: 1138 cells); loop_filter's hop_shift 1624 -> 1700 cells.

**In the logic.** rtl/loop_filter.sv (the table, the pending hop, the step used,
hop_known), rtl/seq.sv (HOP0, learn, ld_hold over both settling states), rtl/clkgen.sv
(wiring). tb/test_hop.py closes the logic around the model's DCO and detector on a ramp
with the coarse step 30 % above and below HOP_STEP, runs the model's Logic beside it from
the same decisions, and checks that C, F, the integrator, the gear and the lock flag are
equal at every clk_fb edge (22059 and 26029 edges), that the first hop moves by HOP_STEP
and settles through HOP0 and HOP, and that the second hop across the pair moves by the
learned step and settles in HOP alone.
