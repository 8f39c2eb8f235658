# Loop bench: the model started from a residue that held refbuf's delay

**Seen.** The typical transistor loop run (`signoff sim signoff/shrewdclock.toml loop
--corner typ`, started 17:33 on 2026-12-20, commit 9247f56's logic; 223 reference
cycles, 74 minutes) locked at cycle 142 and held through the 15 ps step at cycle 151,
but its plot showed the transistor run's phase error 80 ps above the model's all along,
off the plot's scale, and the model's first 40 cycles rang differently from the run's.
`step_error_pct` was 11.2.

**Cause.** The bench measures clk_fb against the reference at the reference pin, before
refbuf, which copies clk_fb's output stage and load on the way to the detector (review
L4): the loop balances the detector's inputs, so clk_fb's edge lags the pin by
refbuf's delay plus the static error, 82.6 ps here (`mean_locked_ps`; at the sources
the skew is 5.51 ps, `src_skew_locked_ps`, beside the bbpd bench's offset). The model
has no such delay, yet it started from the raw error at the first gear-0 edge
(-15.6 ps), where the loop itself stood 98 ps from its balance.

**Fix.** The model now starts from the residue against the loop's own balance: the
error at the first gear-0 edge less the run's locked mean over the 32 cycles before the
step (`residue_ps` prints it: -98.3 ps). The plot shows each response about its own
mean. Redone from the same run's waveform (`python3 benches/loop.py --corner typ
--replot --dir RUN`, no simulation; the probe's figures from the model bench's typ
probe of the same corner and deck, identical to the loop's printed ones):
`step_error_pct` 11.2 -> 6.3, and the two responses ring alike from gear 0 on
(docs/plots/lock_typ.png). The bench now saves its probe as probe.json for such replots.

Later the same day the model's step moved to as many cycles after the model's own lock as
the run's came after the run's (docs/notes/loop-slow-step-gear.md); the same replot then
gives 10.2 %.
