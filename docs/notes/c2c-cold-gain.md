# c2c: no spine clock at ss, -40 C, 1.14 V (the inverters lack gain at threshold)

**Seen.** Bench `clock_path` (signoff/crossings.toml, corner `ss_cold`: ss MOS, -40 C,
1.14 V, the slow corner's passives and coils), on the c2c of commit 2357292 (commit
0a8b6f2, `signoff sim signoff/crossings.toml clock_path --corner ss_cold`, 5.3
minutes): the extracted DCO at 3.9934 GHz, clk_fb at 1/32.001, and no spine clock: 0
full-swing spine edges in 200 DCO periods, the spine between 1.079 and 1.166 V; the
spine copy of c2c at 72.1 % duty, the ck2g copy at 64.2 %. Bench `fabric`'s deck at the
same crossing (`signoff sim signoff/shrewdclock.toml fabric --corner slow --at temp=-40
--samples 0`, the ideal 467 mV source) gave a spine of 69.6 % and failed 11 of its 30
mismatch samples. The three corners never showed it: at slow (125 C) the thresholds
are lower, at fast the supply is higher.

**Cause.** c2c's inverters are biased at their switching threshold and amplify a
small signal. At ss, -40 C and 1.14 V their gate drive at threshold is the least of
any point of the ranges, and an inverter at threshold gained only ~1.6 at 2 GHz. A
first try made every inverter AC-coupled and self-biased (three stages, the form of the
attempt c2c_sb of docs/notes/fabric-c2c-replica-mismatch.md, with rppd): in fabric's
deck at the crossing, nominal, run by hand, each inverter's output swung only about
0.2 to 0.9 V (AN +-0.21 V, XN 0.20 to 0.90 V) and the spine copy's output 0.21 to
0.88 V, so the spine gate's NAND never switched fully and the spine sat at 59.4 %
(`signoff sim ... fabric --corner slow --at temp=-40 --samples 0`). In the
replica-biased c2c the same lack of gain met a second fault: the first inverter works
as a linear amplifier, its output's mean is not the second inverter's threshold, and
each later inverter compared its input's mean with a threshold of its own, which moved
the duty stage by stage to 72 % in clock_path, where the spine's short low phase did
not reach ground.

**Fix.** Five inverters from INN to OUT in two gain pairs and an output stage
(analog/c2c.sp): each pair AC-coupled and biased by a resistor from its own first
inverter's output (so it switches about its own threshold), its second inverter
DC-coupled at half size (it shares the first's threshold to its mismatch, and the
light load keeps each stage's gain); the output stage AC-coupled and self-biased, its
NMOS (4.2u against the PMOS's 8u) the duty trim. The resistors are rppd: 52, 52 and
21 kOhm. Runs of commit 05841d6:

| run | before (2357292) | after (05841d6) |
|---|---|---|
| clock_path at ss_cold: spine edges, levels, duty | 0, 1.079 to 1.166 V, none | 100, -0.024 to 1.166 V, 50.007 % |
| clock_path at ss_cold: clk_fb / DCO, spine / DCO | 1/32.001, none | 1/31.999, 1/1.9999 |
| fabric nominal, spine duty: typ / slow / fast / ss at -40 C | 51.44 / 51.09 / 51.00 / 69.56 % | 49.98 / 49.91 / 50.03 / 49.99 % |
| fabric at slow, 30 mismatch samples | 50.91 % +- 3 x 7.05 % | 49.93 % +- 3 x 0.52 % |
| c2c power at typ, spine + ck2g copies (fabric, nominal) | 0.42 + 0.28 mW | 0.47 + 0.35 mW |

The "before" duty figures of fabric at the three corners are the replica c2c's from
docs/notes/fabric-c2c-replica-mismatch.md (same deck, DCO swing at slow); the power
before is the replica c2c in a copy of fabric's deck run by hand at typ; the "after"
figures are `signoff sim signoff/shrewdclock.toml fabric --corner C --samples 0` (and
`--at temp=-40`), and the 30 samples `signoff sim ... fabric --corner slow`. Bench `divider` (three corners,
`signoff sim signoff/shrewdclock.toml divider -j 3`) holds every row with the new c2c:
rephase_ns -0.208 / 0.396 / -0.225 ns, retime_margin_pct 35.1 / 30.0 / 38.8 % at typ /
slow / fast. benches/clkpath.sp (3.3, 4.0 and 4.9 GHz in) gives the spine 49.86 to
49.98 % at every corner and frequency (build/runs/clkpath_*).

**Also changed with it.** benches/bbpd.sp's ck2g stand-in is c2c's last two inverters
(1u/2u, then 2.1u/4u); benches/noise_sources.py traces the five inverters (the
divider's timing noise at typ 232.10 fs, `--only div`).

**In the loop.** Clean-clone CI run of 8dda492 (2026-12-24, SIGNOFF OPEN): the
transistor loop locked at every corner (`power_mw` 23.522 at typ, 0.12 mW of it the two
c2c copies' more; `model_agreement` 3.5 / 3.6 / 6.4 %), bbpd's nominal offset within 0.09
/ 0.44 / 0.33 ps of the loop's locked skew, `jitter_rms` 0.8986 ps (0.8965 before),
`fabric_duty` met on the schematic. Two findings came with it: the run of 421a22b cut
the typ loop's step response with its cap (docs/notes/loop-cap-lock-slack.md), and row
`phase_hit_overshoot` misses at fast, 6.217 ps, because c2c's load moved the fitted DCO
by a little and that row's worst case is not smooth in the DCO
(docs/notes/phase-hit-overshoot-sensitivity.md).
