# phase_hit_overshoot: the worst hit's swing moves 4 to 25 ps with a kHz of the fitted DCO

**Seen.** Clean-clone CI run of 421a22b (2026-12-24; c2c's gain pairs, issue 28), bench
`model`: `phase_hit_overshoot_ps` 4.255 / 4.758 / **6.217** ps at typ / slow / fast,
against the row's 6 (4.517 / 4.554 / 4.795 in the run of db7c617). The fast figure is one
case: a +15 ps hit with the detector's 1.5 ps rms noise, seed 1058, a run of 40; every
other hit size at fast stays at or below 4.63 ps. `phase_hit` held at every corner.

**What moved.** Nothing in the logic or the model: the fitted DCO. c2c's new input stage
loads div2_ms differently, and bench `model`'s probe (the DCO with its real loads,
analog/dco_loaded.sp) measures a slightly different fine unit, proportional steps and
centre frequency at each corner.

**How sensitive the row is.** The model bench's phase hits rerun from that run's
measured.json (model/loop.py through benches/model.py's `fit_and_run` path, with the
run's measured hop kicks; a by-hand script outside the project, 30 s a run), with only
the probe's centre frequency f16 shifted by 0, +-1, +-2 and +-3 kHz (0.25 to 0.75 ppm):

| shift of f16 | -3 kHz | -2 | -1 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|
| typ | 5.251 | 4.638 | 4.531 | 4.255 | 5.439 | 5.416 | **25.335** |
| slow | 4.291 | 4.640 | 4.753 | 4.758 | 4.355 | 4.165 | 4.501 |
| fast | 4.764 | **6.056** | 5.136 | **6.217** | 4.740 | 5.788 | 5.801 |

(worst over the 156 cases, ps; the worst case differs from column to column: at typ +3
kHz a -150 ps hit.) At fast, 2 % on kp_trk either way gives 6.302 and 6.378 ps; 1 % on
the fine unit 4.764 and 5.201 ps. So the row's worst case is not a smooth function of
the DCO: a shift far below any simulation's accuracy moves it across the limit at fast
and, at typ, to four times the limit. The row's earlier "met" at every corner was one
draw of this spread, not a margin.

**Cause (not run down).** A few of the seeded cases ride into a second run or a coarse
hop whose timing falls on a delta-sigma or decision pattern; which cases do so follows
the start's exact frequency. Not investigated further in issue 28, whose scope is the
clock path.

**State.** Row `phase_hit_overshoot` is listed in signoff/pending with these figures;
design review U2 is open again. Next: a ride whose swing is bounded by construction for
every hit size, judged over a sweep of the fitted DCO (a spread of starts, not one fit).
