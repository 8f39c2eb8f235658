# refbuf: the input inverter's balance did not follow clk_fb's real path over the corners

**Failure.** With the real divider chain on the detector's FB pin (bench bbpd,
docs/notes/bbpd-bench-stage2-stand-in.md), refbuf reached the REF pin sooner than
clk_fb reached the FB pin by sys_path_ps = d_fb_ps - d_ref_ps = +4.78 / +12.87 /
+0.93 ps at typ / slow / fast (nominal), and row `static_phase_error` read +6.08 ..
+22.06 ps at slow against +-15 ps (30 samples, mean +14.07, sigma 2.66; clean-clone
CI run of 980171f, 2026-12-23).

**Cause.** The skew is taken at the sources: REFIN's rising mid-rail against CK's
(stage 2's Q) falling mid-rail at the retiming latch. clk_fb's path from there is the
latch's output stage alone, and about a third of it is CK's slope: M5 turns on as CK
passes below VDD - |Vtp|, and CK, pulled down through stage 2's 1.2u NMOS 2-stack as
stage 1's Q rises slowly, falls 20-80 % in 74 / 108 / 59 ps. refbuf gated its copy of
M5 from an input inverter (N 1.3u / P 0.4u) whose edge (16 / 22 / 13 ps) and delay
(REFIN to CKR, 20.8 / 26.5 / 17.5 ps) barely follow the corner, because REFIN's own
30 ps edge sets most of them. From typ to slow clk_fb's path slows by 39.4 ps and
refbuf's by 31.5 ps. The former balance table (analog/refbuf.sp of 980171f) was made
against the stage-2 stand-in, whose CK fell faster than the real one.

**Fix.** CKR, the copied M5's gate, is pulled down by an NMOS 2-stack in the role of
CK's own pull-down (stage 2's M9/M10): the upper device gated by REFIN, the lower one
held on, as Y holds M10. Its edge now slows with the corner as CK's does (22 / 31 /
18 ps against CK's 74 / 108 / 59). The stack's width sets the balance; nominal models,
d_fb_ps - d_ref_ps (ps), one-cycle transients of the bbpd deck (benches/bbpd.py's
deck with REFIN at CK's mid-rail, both paths measured in its second cycle; by hand,
2026-12-23; they gave the bench's own figures within 0.15 ps for the former and the
chosen refbuf):

| CKR's pull-down (P: its pull-up) | typ | slow | fast |
|---|---|---|---|
| inverter N 1.3u, P 0.4u (the former refbuf) | +4.8 | +12.7 | +0.9 |
| 2-stack 2.6u, P 0.4u | +4.2 | +12.2 | +0.1 |
| 2-stack 2.0u, P 0.4u | -0.9 | +5.1 | -3.9 |
| 2-stack 1.9u, P 0.4u | -2.1 | +3.4 | -4.8 |
| 2-stack 1.8u, P 0.4u | -3.3 | +1.5 | -5.8 |
| **2-stack 1.75u, P 0.4u (chosen)** | **-4.0** | **+0.5** | **-6.4** |
| 2-stack 1.7u, P 0.4u | -4.8 | -0.6 | -7.0 |
| 2-stack 1.6u, P 0.4u | -6.5 | -2.9 | -8.2 |
| 2-stack 1.2u, P 0.4u | -16.0 | -16.5 | -15.6 |
| 2-stack 1.2u, P 0.2u | -14.9 | -14.9 | -14.8 |
| 3-stack 2.6u, P 0.4u | -5.8 | -1.8 | -7.9 |
| 2-stack 1.75u with REFIN on the lower device | -8.1 | -5.2 | -9.4 |
| 2-stack 1.75u, P 1.2u | -6.8 | -3.6 | -8.3 |
| 2-stack 1.2u, P 0.2u, copy's wire load 20 fF (not 30) | -4.9 | -0.7 | -7.7 |

**What is left, and why.** A stack slow enough (1.2u, CKR 32 ps at typ) follows
clk_fb's path over the corners within 0.4 ps, but 15 ps behind it; faster stacks catch
up at typ and fast sooner than at slow. The 15 ps is REFIN's own 30 ps edge: it delays
this path by about 10 ps more than the stack's switching does, a part that no corner
moves, where clk_fb's path, which starts at CK's mid-rail halfway down a slow edge,
has none. Every knob tried moves the balance by a delay that scales like a gate's (1.42
times typ's at slow, 0.70 to 0.80 at fast), so none removes a constant: a 3-stack, the
stack turned over, a stronger pull-up, a smaller copy of the wire load (which would
also give REF an edge unlike clk_fb's), a wider M4/M5 copy (9u, 11u: it loads CKR and
gains nothing), and a charge-sharing pull-down (CKR switched onto a discharged node,
ideal 10 to 24 fF: the shared node slows the rest of the fall, -31 to -62 ps). Of the
trade between the balance's level and its spread, 1.75u puts the slow corner, whose
mismatch spread is the widest, near zero, and leaves typ and fast 4 and 6 ps early,
where the spread is smaller.

**Runs** (2026-12-23, schematic, the commit that brought this note):

- `signoff sim signoff/shrewdclock.toml bbpd --corner typ --samples 0` (with `--out`,
  since two ran at once), then slow, then fast, about 2 min each: nominal figures
  in docs/blocks/refbuf.md and docs/blocks/bbpd.md.
- `signoff sim -j 2 signoff/shrewdclock.toml bbpd --corner C --samples 30` for C =
  slow, typ, fast, one after the other (with `--out`; 24, 27 and 30 min): row
  `static_phase_error`.
- `signoff sim signoff/shrewdclock.toml loop --corner slow` (one core, beside them):
  the loop's locked source skew with this refbuf.

**What it shows.** Row `static_phase_error` (mean - 3 sigma / mean + 3 sigma of 30
samples, each run's `spec/table.md`): typ -9.50 / +1.84 ps, slow -6.76 / +9.02, fast
-10.35 / -2.24, against +-15 ps: met at every corner. Nominal: offset_ps -3.321 / +1.612 /
-5.930, sys_path_ps -4.095 / +0.560 / -6.435, offset_pin_ps +0.774 / +1.052 / +0.505 ps
at typ / slow / fast; refbuf_power_mw 0.0176 / 0.0153 / 0.0199. Over the 30 samples,
offset_ps mean (sigma) -3.83 (1.89) / +1.13 (2.63) / -6.29 (1.35); sys_path_ps -4.36 (1.22) /
+0.30 (1.61) / -6.66 (0.91). The sigma of d_ref_ps rose with the stack (1.83 ps at slow,
1.71 with the inverter, 30 samples of 2026-12-22), but the row's spread at slow did not (2.63 against 2.66). The
aim of |sys_path_ps| within ~2 ps at every corner is not met at typ (-4.1) and fast
(-6.4), for the reason above.

The loop at slow locked with `src_skew_locked_ps` +0.63 ps (lock_cycle 177; 51.6 min
on one core), 0.98 ps from the bench's nominal offset_ps +1.612: the comparison of
review T3 (benches/skew_agreement.py, `make check`) holds at slow by 0.02 ps in this
pair of runs (0.70 ps apart with the former refbuf, clean-clone CI run of 980171f).
The loop was not run at typ or fast with this refbuf. That loop run's figures were
printed before its lock plot stopped it (the run's PATH lacked the project's venv, so
matplotlib was missing).
