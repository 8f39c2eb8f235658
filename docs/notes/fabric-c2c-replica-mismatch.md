# fabric: c2c's replica-biased input turns device mismatch into 7 % of spine duty

**Seen.** `signoff sim signoff/shrewdclock.toml fabric --corner slow --samples 30 -j 2`
(2026-12-21, commits bf48166 and 71a794a, the same duty figures; schematic cells with
their wire loads): `fabric.duty_pct` 50.91 % mean, sigma 7.05 %, mean +- 3 sigma 29.75
to 72.08 %, a miss of row `fabric_duty` (48 to 52 %). The lost earlier bench's record,
50.96 % +- 3 x 7.06 %, is reproduced. Each stage's share, same run (sigma over the 30
samples):

| node | mean % | sigma % |
|---|---|---|
| div2_ms, OUTP - OUTN (`duty_div_pct`) | 49.99 | 0.43 |
| spine copy of c2c, spine_gate's CK (`duty_c2c_pct`) | 50.70 | 5.44 |
| ck2g copy of c2c (`duty_ck2g_pct`) | 51.26 | 4.57 |
| spine (`duty_pct`) | 50.91 | 7.05 |

The spine follows the spine copy's output (correlation 0.996, fitted slope 1.29: the
gate stretches its input's error); the divider's own spread is small.

**Cause.** At slow (ss, 1.14 V, 125 C) the input inverter does not switch. Its input AN
carries +-0.17 V of the divider's swing about the replica's threshold, and its output XN
swings only 0.18 to 1.10 V (sample 10, spine duty 73.9 %): AN's mean sits on the
replica's 0.5686 V to 0.1 mV, yet XN crosses mid-rail only near AN's extremes (0.391
and 0.714 V). The inverter works as a linear amplifier, so the mismatch between the
replica's threshold and its own (the kit's sigma Vt is 3.9 mV um / sqrt(WL) for NMOS,
7.6 mV at 2u x 0.13u) reaches XN's mean multiplied by its gain, and the second inverter
compares that mean with a threshold of its own (the output inverter does the same
once more; the diagnostic runs below give each inverter's share). Nominally (no mismatch) the chain gives 51.09 % at slow (here with the
DCO's 467 mV swing; benches/clkpath.sp's 300 mV gave 48.95 %).

**Fix proposed** (the lost record): each input inverter self-biased by a resistor from
its own output, the replica removed. Not built into the loop: c2c is inside the
transistor loop (95 minutes a run); changing analog/c2c.sp needs asking first.

**Attempt (recorded; one attempt in four forms).** `analog/c2c_sb.sp`, the spine copy
only, measured in this bench alone: `python3 benches/fabric.py --corner slow --samples 30
--jobs 2 --spine-cell c2c_sb` (the same deck, the spine copy's instance made of c2c_sb,
the kit's mismatch sections and seeds 1 to 30; with the stock c2c it repeats signoff's
samples, 48.198 and 57.138 % for seeds 1 and 2 as signoff printed). The ck2g copy stays
c2c. Runs of 2026-12-21:

| form (commit) | change | spine mean % | sigma % | mean +- 3 sigma % | c2c out mean / sigma % |
|---|---|---|---|---|---|
| c2c (bf48166) | replica-biased input | 50.91 | 7.05 | 29.75 to 72.08 | 50.70 / 5.44 |
| 1 (a31872f) | input inverters self-biased (rhigh ~210 kOhm) | 52.90 | 1.15 | 49.45 to 56.35 | 52.51 / 0.86 |
| 2 (0c89ce3) | second inverter AC-coupled (37 fF) and self-biased | 50.17 | 0.70 | 48.07 to 52.27 | 50.43 / 0.47 |
| 3 (not kept) | output inverter too (54 fF, 45 kOhm) | 51.15 | 0.53 | 49.56 to 52.74 | 50.48 / 0.17 |
| 4 (71a794a) | output NMOS 4.4u (duty trim) | 50.15 | 0.52 | 48.60 to 51.71 | 50.01 / 0.16 |

Form 1 cured the amplified offset but each later inverter still compared its input's
mean with another inverter's threshold. Diagnostic runs of form 1 (copies of the cells
under build/ with the kit's `mm_ok=0` on the devices left without mismatch, 30 samples,
not kept) gave the spine's sigma with mismatch only in: c2c_sb 1.33 %, its input
inverters 0.80, its second inverter 0.80, its output inverter 0.29; spine_gate 0.37;
div2_ms 0.24. Forms 2 and 3 AC-couple and self-bias the second and the output inverter.
With the output's mean held at the output inverter's threshold, the duty of a
rail-to-rail output is about threshold / VDD, so form 4 trims it by the output NMOS.
Form 3's output resistor at 210 kOhm did not settle (0.2 % drift between the window's
halves): a rail-to-rail output gives that loop little gain, so it settles at R x C, and
45 kOhm (3 ns) does.

Form 4 at the other corners, 30 samples each (same script and day; the row asks slow
only): typ 49.76 % +- 3 x 0.38 %, fast 49.83 % +- 3 x 0.30 %. Form 4 without mismatch (`python3 benches/spice.py`, the same deck with c2c_sb, the
DCO's slow swing at every corner): spine 49.96 % slow, 49.63 typ, 49.73 fast (c2c:
51.09, 51.44, 51.00). Load on div2_ms, the spine copy's input capacitance at 2 GHz
(`c_in_c2c_spine_ff`, 30-sample mean at slow): 15.21 fF (sigma 0.17) against c2c's
17.81 fF (sigma 0.10; run of 71a794a), 2.6 fF less on INP (INN's load not measured).
Spine copy's power at slow: 0.307 mW against 0.340 mW (no replica current; two more AC
couplings). Area: three rhigh (150, 150, 32 squares) and two more cap_cmim (37 and
54 fF) beside c2c's.

**Left.** Form 4 meets the row's 48 to 52 % in this bench alone; the specification's
figure stays the stock c2c's until c2c_sb (or c2c changed to it) is in the loop and the
loop's runs are redone: that is the lead's to decide. What remains of the spread is
mostly spine_gate's own (0.37 %) and div2_ms's (0.24 %). The ck2g copy (stock c2c) keeps
a 4.4 to 4.6 % sigma of duty; the TSPC chain toggles on rising edges and no row judges
its duty.

**Why the attempt is not adopted yet.** Beside the loop's rerun that it needs, c2c_sb
biases through rhigh, which is not among the specification's devices (sg13_lv MOS,
cap_cmim, rppd); with rppd (~260 Ohm a square) its resistors would be ~800, 800 and
170 squares long. The row stays on the pending list as `fabric_row`.

**Outcome (issue 28).** c2c itself now biases each gain pair and its output stage from
their own outputs, through rppd, with two half-size DC-coupled inverters added for gain
at ss, -40 C, 1.14 V (docs/notes/c2c-cold-gain.md); c2c_sb is gone. Bench fabric at
slow, 30 samples: 49.93 % +- 3 x 0.52 % (commit 05841d6).
