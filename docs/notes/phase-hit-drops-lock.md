# phase_hit: a reference phase hit of 20 to 25 ps drops the lock

**Seen.** Row `phase_hit` (third review T7, issue 13 item 10), bench `model`: 156 runs a
corner, a reference phase step of 5, 10, 15, 20, 25, 30, 40, 50, 70, 100, 150, 200 and
300 ps either way, without and with 1.5 ps rms at the detector's input, three seeded
draws each of the start and of the moment (32 to 543 cycles after the lock flag's
rise), each hop with its measured kick. The model part by hand at commit 5bc2655 on the
measured figures and kicks of `signoff sim signoff/shrewdclock.toml model --corner C`
of e1ecc66 (with wip-hop's benches/hops.py beside it), 2026-12-22:

| corner | runs that dropped the lock | smallest hit that dropped | longest run after a hit | longest settling |
|---|---|---|---|---|
| typ | 108 of 156: every hit of 25 ps or more | 25 ps | 107 | 253 cycles (2.02 us) |
| slow | 109: every hit of 25 ps or more, and one of six at -20 ps | 20 ps | 107 | 292 cycles (2.34 us) |
| fast | 103: 7 of 12 at 25 ps, every hit of 30 ps or more | 25 ps | 107 | 337 cycles (2.70 us) |

`phase_hit_held = 0` at every corner (the row asks 1). The signoff sim runs themselves
(settling by the twin's raw range, docs/notes/phase-hit-settle-band.md) gave the same
held figures.

**Cause.** In tracking the loop slews back at 0.1 ps a cycle on the 100 kHz
proportional step plus its integral, so a step of 20 ps or more makes a run of equal
decisions of about RUN_MAX (96) or longer; lock_detect drops the lock on it, the spine
gate closes (spine_en = lock) and the logic re-phases. A run-length rule can't tell
such a hit from a loss of lock.

**Fix.** The logic's, not this bench's (issue 13 item 9, helper L): a long run in
tracking rides through in a faster gear with the lock held. Tried by hand on
wip-logic 7da4338's model/loop.py and registers in this bench's phase hits (the same
measured figures and kicks): every run held at every corner, longest run 68, longest
settling 163 cycles at typ, 157 at slow, 153 at fast. The row stays on
`signoff/pending` until that logic is merged and a run shows it met.
