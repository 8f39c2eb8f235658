# dco: a coarse hop kicks the phase by up to 36 ps (row hop_kick), and the model's rule

**Seen.** Bench `dco` (`signoff sim signoff/shrewdclock.toml dco --corner C`) now hops
the extracted DCO (benches/hops.py, deck benches/dco_hop.sp; method in
docs/blocks/dco.md, Hops). Row `hop_kick` (at most 1 ps a hop, every corner) is missed
by 15 to 36 times. Bench runs of commit 73d0089 (`signoff sim`, 2026-12-22), ps, positive = the edges
after the hop late:

| hop | typ | slow | fast |
|---|---|---|---|
| carry_up 31 -> 32 | +23.33 | -8.67 | +35.72 |
| carry_down 32 -> 31 | +18.37 | -14.93 | +31.89 |
| carry_jump_up (31, 16) -> (32, 16 - S) | +23.51 | -7.97 | +35.80 |
| carry_jump_down (32, 16 - S) -> (31, 16) | +18.37 | -14.80 | +31.83 |
| one_bit_up 40 -> 41 | +2.85 | +3.11 | +2.44 |
| one_bit_down 41 -> 40 | -2.10 | -3.34 | -1.31 |
| fine_jump_up (40, 16) -> (41, 16 - S) | +2.70 | +2.99 | +2.37 |
| fine_jump_down (41, 16 - S) -> (40, 16) | -2.22 | -3.40 | -1.40 |
| S at (31, 32) / at (40, 41), fine units | 11 / 11 | 13 / 12 | 9 / 8 |
| hop_kick_ps | 23.51 | 14.93 | 35.80 |

The method agrees with the design review's own runs (T1: 31 -> 32 / 32 -> 31 +23.5 /
+18.3 at typ, -8.7 / -15.2 at slow, +35.8 / +31.8 at fast; 40 -> 41 +3.0 / +3.3 / +2.6;
31 -> 40 +40.6 / +17.2 / +47.0) within 0.3 ps at the carry and the one-bit pair and 1.2 ps
at 31 -> 40.

**Cause.** Today's coarse unit (analog/dco.sp `dco_cunit`) has no gate drive: its switch
nodes follow the code line through rppd (~52 kOhm / 2^k a side), so a unit takes effect
late, and later going out than coming in at typ and fast. Over one unit's step (11.1 MHz
at 4.09 GHz at typ) the one-bit kicks +2.85 / -2.10 ps are an effective delay of about
1.05 ns out and 0.77 ns in. At the carry 32 units go out late and 31 come in earlier,
and the tank runs at a wrong frequency for about a nanosecond; at slow the two delays
nearly match for one unit (+3.1 / -3.3 ps) and the carry's sign turns. The fine bank's
jump changes a kick by at most 0.15 ps at the one-bit pair and 0.7 ps at the carry
(slow; its varactors follow their lines): a real hop's kick is the coarse bank's.

**Fix.** Not in this change: the coarse unit that switches in and out at the same
instant, within a few ps, at every corner (issue 13 part A). The row stays on
`signoff/pending` with these figures; it judges any DCO with the same ports.

**The model's rule (issue 13 item 5).** `benches/hops.py` `kick_for_hop(kicks, pair,
direction, step_units)` gives a hop across any pair the kick to add: each coarse bit
that flips adds its weight 2^b times one unit's measured kick that way (one_bit_up for a
bit rising, one_bit_down for a bit falling), the fine jump adds (fine_jump - one_bit) in
proportion to its lines, and across (31, 32) the measured carry_jump kicks are used as
they are. The count of toggled bits alone does not fit: 39 -> 40 (four bits) and
40 -> 39 differ by 5 ps, the directions of the bits set the sign. Checked against hops
across further pairs, up and back at fine 16 (runs by hand, 2026-12-22: run_hops of
0411fbf on a one-off list of settings, the corner's header and the extracted netlist,
build/runs/explore), measured minus the rule with the kicks of bench dco of 0411fbf
(which printed each within 0.03 ps of the table above), ps:

| pair (bits that flip) | typ | slow | fast |
|---|---|---|---|
| 0 <-> 1 (1) | -0.46 / +0.40 | -0.59 / +0.69 | -0.29 / +0.24 |
| 32 <-> 33 (1) | -0.12 / +0.10 | -0.14 / +0.15 | -0.03 / +0.07 |
| 41 <-> 42 (2) | -0.03 / +0.11 | -0.08 / +0.07 | +0.02 / +0.17 |
| 43 <-> 44 (3) | +0.25 / +0.05 | +0.17 / -0.13 | +0.42 / +0.19 |
| 39 <-> 40 (4) | +0.25 / +0.17 | +0.03 / -0.05 | +0.49 / +0.42 |
| 15 <-> 16 (5) | -0.55 / -0.16 | +0.06 / +0.74 | -0.26 / -0.07 |
| 47 <-> 48 (5) | +0.04 / -0.50 | -1.68 / -2.37 | +1.08 / +0.62 |
| 31 <-> 32 (6), the bits' sum (not used) | -2.78 / -2.76 | -4.96 / -4.78 | -0.80 / -0.89 |

(up / down; the last row is what the bits' sum alone would miss at the major carry, so
that pair's measured kicks are taken instead.) Where the model hops, next to the lock
code (32, 41 and 19 at typ, slow and fast: pairs of one to three bits, and typ's
(31, 32), measured), the explored pairs of one to four bits are within 0.5 ps; the
five-bit carries are off by up to 2.4 ps (26 %) at slow. The one-bit kicks far from 4 GHz follow the tank: scaled by (f / f(40))^2 the
0 <-> 1 hops agree within 0.06 ps, but the same scaling worsens the carries, so the rule
leaves it out.
