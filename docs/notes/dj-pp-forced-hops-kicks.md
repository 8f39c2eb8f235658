# dj_pp: the forced hops from the lock code, with each hop's kick

**Seen.** Bench `model` with case 2's forced hops rebuilt (issue 13 item 7): from the
lock code C, across both neighbouring pairs and on across the pairs two codes away, up
and down, each hop adding the kick of that hop at the corner (item 5: benches/hops.py's
transient of the extracted DCO, run by this bench in its own folder; hops.kick_for_hop
for each pair and direction). `signoff sim signoff/shrewdclock.toml model --corner C` of
commit e1ecc66 with benches/hops.py and benches/dco_hop.sp of wip-hop 994fdf3 beside it
(not in this tree), 2026-12-22:

| corner (lock code) | measured kicks, carry 31/32 up / down, one-bit up / down | dj_pp_nohop | first hop across a pair (gear 0's levels) | learned hop back, worst | dj_pp_ps |
|---|---|---|---|---|---|
| typ (33) | +23.3 / +18.4, +2.9 / -2.1 ps | 4.17 ps | 53.3 to 59.3 ps | 37.20 ps (31 -> 32, kick +23.2 ps, run 57) | 62.55 ps |
| slow (42) | -8.7 / -14.9, +3.1 / -3.3 ps | 4.09 ps | 51.5 to 64.5 ps | 7.75 ps (44 -> 43, kick -4.1 ps) | 64.97 ps |
| fast (21) | +35.7 / +31.9, +2.4 / -1.3 ps | 4.50 ps | 64.9 to 67.0 ps | 9.84 ps (19 -> 20, kick +5.5 ps) | 69.42 ps |

Lock held in every run (hop_lock_held 1). Without kicks (typ, the same measured figures
refitted by hand) the learned hops back gave 3.39 to 4.45 ps.

The same bench at a292e48 with wip-hop 73d0089's benches/hops.py (the carry pair now
also hopped with its own fine jump; signoff sim at typ, 2026-12-22, 16.0 minutes):
kicks carry +23.3 / +18.4 ps (with the fine jump +23.5 / +18.4), one-bit +2.9 / -2.1 ps.
The learned hop back across the major carry (31 -> 32, kick +23.5 ps) made a run of 115
decisions, over RUN_MAX: the lock dropped (hop_lock_held 0) and gear 0 took the code on
to 33, `dj_pp_ps = 82.208` at typ. A kick of 20 ps or more is itself a phase hit of the
size that today's logic does not ride (docs/notes/phase-hit-drops-lock.md).

Tried by hand on helper L's logic in progress (wip-logic's working model/loop.py and
registers at 05:37, the neighbouring pairs learned before the lock and an unlearned hop
settled from gear 0's last level), on the same typ figures and kicks: up1 5.20 ps, down1
4.79 ps (both inside 6 ps), up2 12.80 ps (the pair two codes away, not learned, from
gear 0's last level), down2 36.92 ps (the major carry's kick), lock held in all four.

**Cause.** Two, each enough alone. (1) The first hop across a pair after lock settles
through gear 0's levels, which swing the phase by 50 to 67 ps (design review T2; the
logic's learning of the neighbouring pairs before the lock is helper L's, issue 13 item
6; the pairs two codes away stay unlearned at the lock and need the item's settling at
the last level or in gear 1). (2) Even a learned hop, whose step is right within 1/8
unit, moves the phase by its kick: a few ps for a one-bit or a two- or three-bit carry,
18 to 36 ps at the major carry (31, 32), which typ's down2 run crosses. With a 4.1 to
4.5 ps no-hop dither, the row's 6 ps leaves about 1 ps for a hop's kick (design review
T1: the coarse unit that switches in and out alike, issue 13 item 1).

**Fix.** Not in this bench: the model now shows both, and that learning alone leaves
the row to the kicks and to the pairs not yet learned. The row stays on
`signoff/pending` (its row is the lead's) until the learning logic and the redrawn
coarse bank land and a run shows it met.
