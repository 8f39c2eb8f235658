# bbpd bench: the stage-2 stand-in missed 6 ps of clk_fb's delay

**Failure.** The transistor loop locked with a source skew (`src_skew_locked_ps`,
the reference pin to stage 2's falling Q at the retiming latch's clock pin) of
+5.52 ps at typ, +12.63 at slow and +2.14 at fast, where the detector and retiming
bench's nominal offset, taken between the same two nodes, read -0.66, +2.31 and
-2.50 ps (design review T3; the loop figures from the review's clean-clone CI runs).

**Cause.** The bench clocked the retiming latch from a stand-in: an ideal 30 ps edge
into a copy of stage 2's output devices (P 4u, a 1.2u NMOS 2-stack with its lower
device held on) loaded with stage 3's clock gates as dummies. The real stage 2's Q is
pulled down through M9 as stage 1's Q rises, and stage 1's Q rises through its own
1.5u PMOS after its Y falls: a slower gate edge than the ideal 30 ps, into the same
stack, plus the real loads (stage 3's clock input in its actual state, stage 2's own
feedback gates). So the real CK falls slower, and the latch's output PMOS (M5, gated
by CK) turns on later against CK's mid-rail crossing, where the skew starts:

| nominal, from CK's mid-rail | typ | slow | fast |
|---|---|---|---|
| CK's 80-20 % fall, stand-in / real chain (mV/ps) | 11.85 / 9.72 | 8.01 / 6.31 | 15.33 / 12.83 |
| d_fb_ps (CK to the FB pin), stand-in / real chain | 82.01 / 88.09 | 116.01 / 127.58 | 58.44 / 62.19 |
| d_ref_ps (REFIN to the REF pin, refbuf), both | 83.26 / 83.31 | 114.69 / 114.70 | 61.27 / 61.26 |
| offset_ps, stand-in / real chain | -0.66 / +5.51 | +2.31 / +14.03 | -2.50 / +1.36 |
| the loop's src_skew_locked_ps | +5.52 | +12.63 | +2.14 |

The stand-in's slopes: its CK in a one-cycle transient of the former bench at a 5 ps
step, nominal models (`benches/bbpd.py` of b661b5c); its d_fb_ps, d_ref_ps and offset_ps:
the nominal runs of 2026-12-20 (docs/blocks/bbpd.md); the real chain's: the runs below.
Almost all of the change is d_fb_ps (+6.1, +11.6, +3.7 ps); the detector's own offset
at its pins (offset_pin_ps 0.73, 1.16, 0.43 ps) and refbuf's delay did not move. refbuf
was balanced against the stand-in's d_fb_ps (analog/refbuf.sp's header), so against
the real chain it is now faster than clk_fb's path by sys_path_ps = +4.78 / +12.87 /
+0.93 ps, and that is the static phase error's systematic part.

**Fix.** The bench drives the detector's FB pin from the real divider chain,
`analog/divchain.sp` instantiated as the loop deck does (synchroniser, TSPC stages 1
to 4, retiming latch, RPH released, its 30 fF wire), from an ideal 2.0 GHz edge
through the last two inverters of the c2c ck2g copy (N 2u / P 4u each). Its nominal
offset_ps is now within 0.01 ps (typ), 1.40 ps (slow) and 0.78 ps (fast) of the
loop's locked source skew. ck2g's own edge barely matters: at slow an 80 ps source
edge in place of 30 ps moved offset_ps by 0.006 ps (`benches/bbpd.py --corner slow`
with EDGE_PS = 80, by hand). The slow and fast residues are not the solver's settings: with the
loop deck's (default reltol 1e-3, 5 ps maximum step in every transient) the bench gave
+14.28 ps at slow and +1.55 at fast (by hand, nominal models), 0.25 and 0.19 ps from
its own. The loop's figure is a mean over a dithering lock, from one run a corner;
the residues were not pursued further.

**Failure 2: the check on CK's edge.** The first run with the chain stopped at its
first search transient: "the chain's delay moved between transients or cycles: 225.67
[225.42, 225.55]", against the 0.05 ps allowed. **Cause.** The first estimate of CK's
edge came from a cycle with REF 100 ps ahead, and the detector's state moves CK by
~0.1 ps through clk_fb and the latch's clock device's overlap (225.32 ps with REF
ahead, 225.40 near balance at a 2 ps step); at the search's 10 ps step the grid moves
it by another ~0.3 ps between transients. **Fix.** Each flip is taken against CK's edge
measured in its own search's test cycles (the mean over its last three transients,
which share the flip's time grid); the first estimate only centres the searches and
places the presets, and a move of more than 1 ps (a chain not running as stated)
stops the run.

**Failure 3: the detector's noise point.** `benches/noise_sources.py` takes the
detector's decision noise in the bbpd deck's test cycle at zero skew at the sources,
which the former bench held within 1.3 ps of the pins' balance. With the real chain
the pins were 4.76 ps apart there at typ, and the decision's share came out at 162 fs,
against ~211 fs with the pins balanced (232 fs for the former deck, 1.26 ps apart). **Fix.** The test cycle is rerun with REFIN moved by the
pins' skew until they meet within 0.5 ps (-0.04 ps at typ; pd_sigma_fs 219.10 against
238.82 for the former deck, whose pins stood 1.26 ps apart).

**What it shows.** The systematic term the bench now sees puts the row over its limit
at slow: 30 mismatch samples there give mean - 3 sigma / mean + 3 sigma = +6.08 /
+22.06 ps against +-15 ps (offset_ps mean +14.07, sigma 2.66; `signoff sim -j 2
signoff/shrewdclock.toml bbpd --corner slow --samples 30`). Balancing refbuf against
the real chain (sys_path_ps to ~0 at every corner) is the design fix; it is open.

Runs (2026-12-22, schematic, nominal models): `signoff sim signoff/shrewdclock.toml
bbpd --corner typ --samples 0`, then `--corner slow`, then `--corner fast`, one at a
time (about 1.5 min each); `python3 benches/bbpd.py --corner typ` by hand gave the same
typ figures; `python3 benches/noise_sources.py --corner typ --only pd` on this deck and
on b661b5c's.
